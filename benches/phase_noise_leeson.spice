rvtune vtune_drive vtune 1k

* i tank on its inductor, q tank held at the centre-tap level
vq_p q_tp 0 {vdd}
vq_n q_tn 0 {vdd}
xinductor tp tn vdd tank_inductor

* test current across the tank, for the impedance and the input-referred noise
itest tp tn dc 0 ac 1

.control
* string variables carry each figure past the next analysis
op
let tail = abs(l.xinductor.lp#branch) + abs(l.xinductor.ln#branch)
set tail = "$&tail"

* resonance where the susceptance crosses zero, core on
ac lin 401 5g 7g
let susceptance = imag(1 / (v(tn) - v(tp)))
meas ac resonance when susceptance=0 cross=1
set resonance = "$&resonance"

* noise current across the tank, input-referred to the test source
noise v(tp,tn) itest lin 1 $resonance $resonance
setplot noise1
let density = inoise_spectrum
set current_noise = "$&density"

* the tank's own loss, core off
alterparam enable=0
reset
ac lin 1 $resonance $resonance
let resistance = 1 / real(1 / (v(tn) - v(tp)))

* Leeson, with the amplitude of a current-limited core, (2/pi) I Rp
let quality = resistance / (2 * pi * $resonance * 1n)
let amplitude = 2 / pi * $tail * resistance
let offset = 1e6
let spectrum = $current_noise^2 * resistance^2 / amplitude^2 * ($resonance / (2 * quality * offset))^2
let pn = 10 * log10(spectrum)
let f0 = $resonance / 1e9
echo "pn_dbc_hz = $&pn"
echo "f0_ghz = $&f0"
echo "tank_q = $&quality"
echo "tank_rp_ohm = $&resistance"
let milli = $tail * 1e3
echo "tail_ma = $&milli"
.endc
