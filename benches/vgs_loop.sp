vgs_loop: loop gain of the vgs/r loop, broken at the gate of xvgs_sense

* the loop is vgs_top -> xvgs_sense -> follower -> xvgs_follow -> vgs_top. It is opened at the
* gate of xvgs_sense: a replica with copies of its gate and drain voltages cancels its drain
* current at follower, and a second replica driven from x puts it back. The real gate still loads
* vgs_top, so T = -v(vgs_top)/v(x) at the true operating point.

vsup vdd 0 {vdd}
ren en_pin en 1k
ven en_pin 0 {vdd}
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 vdd 1k
xbias en trim0 trim1 trim2 vbn_i vbn_q vbn_buf vmid vdd 0 bias

* core and buffer tails
xtail_i tail_i vbn_i 0 0 sg13_lv_nmos w=320u l=0.4u ng=64
xtail_q tail_q vbn_q 0 0 sg13_lv_nmos w=320u l=0.4u ng=64
xtail_buf tail_buf vbn_buf 0 0 sg13_lv_nmos w=120u l=0.5u ng=24
vtail_i tail_i 0 0.4
vtail_q tail_q 0 0.4
vtail_buf tail_buf 0 0.4

* dc copy of vgs_top, test source on top
ecopy copy 0 xbias.vgs_top 0 1
rhold copy hold 1g
chold hold 0 1
vtest x hold dc 0 ac 1

* cancel the sense drain current at follower
egate_copy gate_copy 0 xbias.vgs_top 0 1
edrain_copy drain_copy 0 xbias.follower 0 1
vsense_cancel drain_copy drain_cancel 0
xcancel drain_cancel gate_copy 0 0 sg13_lv_nmos w=20u l=0.5u ng=2
fcancel 0 xbias.follower vsense_cancel 1

* and sink it again from a sense device whose gate is x
vsense_inject drain_copy drain_inject 0
xinject drain_inject x 0 0 sg13_lv_nmos w=20u l=0.5u ng=2
finject xbias.follower 0 vsense_inject 1

.nodeset v(xbias.ngate)=0.45 v(xbias.pdiode)=0.6 v(xbias.pmirror)=0.6 v(xbias.kick)=0

.control
op
let top = v(xbias.vgs_top)
let overdrive = v(xbias.follower) - v(xbias.vgs_top)
if top < 0.1
  echo vgs_loop: vgs_top found off at the operating point
  quit 1
end
if overdrive < 0.1
  echo vgs_loop: follower found off at the operating point
  quit 1
end

ac dec 40 1k 100g
let loop = -v(xbias.vgs_top)
let loop_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
let dc_db = loop_db[0]
if dc_db < 10
  echo vgs_loop: no loop gain at the operating point
  quit 1
end

* unity crossing, interpolated in log frequency
let k = 1
let points = length(loop_db)
while k < points - 1 and loop_db[k] > 0
  let k = k + 1
end
if loop_db[k] > 0
  echo vgs_loop: loop gain never falls to 0 dB
  quit 1
end
let f = real(frequency)
let share = loop_db[k-1] / (loop_db[k-1] - loop_db[k])
let unity_mhz = 1e-6 * exp(ln(f[k-1]) + share * (ln(f[k]) - ln(f[k-1])))
let margin_deg = 180 + phase_deg[k-1] + share * (phase_deg[k] - phase_deg[k-1])

* largest gain within 10 degrees of the wrap or past it, since the sense device's cgd gives a
* path that approaches -180 degrees at a fixed gain and may never cross it
let deepest = vecmin(phase_deg)
let threshold = deepest > -170 ? deepest : -170
let near_wrap = phase_deg le threshold
let wrap_db = vecmax(loop_db * near_wrap - 1000 * (1 - near_wrap))

echo gain_db = $&dc_db
echo unity_mhz = $&unity_mhz
echo phase_margin_deg = $&margin_deg
echo wrap_gain_db = $&wrap_db
.endc
.end
