bias_loop: beta multiplier loop gain, broken at the mirror gate resistor
.include ../cells/bias.spice

* the loop is opened at xref_rgate (pdiode to pmirror). Replica rppd driven by copies of the node
* voltages cancel its current at both ends, feed pmirror through it from x, and load pdiode with a
* replica of the pmirror node, so T = v(pdiode)/v(x) at the true operating point.

vsup vdd 0 {vdd}
ren en_pin en 1k
ven en_pin 0 {vdd}
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 vdd 1k
xbias en trim0 trim1 trim2 vbn_i vbn_q vbn_buf vref vdd 0 bias

* core and buffer tails
xtail_i tail_i vbn_i 0 0 sg13_lv_nmos w=320u l=0.4u ng=64
xtail_q tail_q vbn_q 0 0 sg13_lv_nmos w=320u l=0.4u ng=64
xtail_buf tail_buf vbn_buf 0 0 sg13_lv_nmos w=120u l=0.5u ng=24
vtail_i tail_i 0 0.4
vtail_q tail_q 0 0.4
vtail_buf tail_buf 0 0.4

* dc copy of pdiode, test source on top
ecopy copy 0 xbias.pdiode 0 1
rhold copy hold 1g
chold hold 0 1
vtest x hold dc 0 ac 1

* norton injection into pmirror
edrive_x drive_x 0 x 0 1
edrive_a drive_a 0 xbias.pdiode 0 1
xreplica_b drive_x sense_b 0 rppd w=1u l=19u
vsense_b sense_b drive_a 0
finject_b 0 xbias.pmirror vsense_b 1

* cancel it at pdiode, and hang a replica of the pmirror node there instead
edrive_b drive_b 0 xbias.pmirror 0 1
xreplica_a drive_a sense_a 0 rppd w=1u l=19u
vsense_a sense_a drive_b 0
finject_a 0 xbias.pdiode vsense_a 1
xload_r xbias.pdiode load 0 rppd w=1u l=19u
eload_drain load_drain 0 xbias.ngate 0 1
xload_mirror load_drain load vdd vdd sg13_lv_pmos w=4u l=0.25u ng=1
xload_off load en vdd vdd sg13_lv_pmos w=1u l=0.13u
cload load 0 2f

.nodeset v(xbias.ngate)=0.45 v(xbias.pdiode)=0.6 v(xbias.pmirror)=0.6 v(xbias.kick)=0

.control
op
let rs_drop = v(xbias.source_4x)
if rs_drop < 0.03
  echo bias_loop: reference found off at the operating point
  quit 1
end
ac dec 20 1k 10g
let loop_db = db(v(xbias.pdiode)/v(x))
let peak = vecmax(loop_db)
echo gain_db = $&peak
.endc
.end
