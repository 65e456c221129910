* the loop filter sets the source impedance of vtune, so the bench's own 1 kohm is noiseless
rvtune vtune_drive vtune 1k noisy=0

* both tanks held at vdd, so neither oscillates, and each core's current sensed
vsense_i vdd hold_i 0
vhold_ip hold_i tp 0
vhold_in hold_i tn 0
vsense_q vdd hold_q 0
vhold_qp hold_q q_tp 0
vhold_qn hold_q q_tn 0

* mean of the two tail currents, 1 V/A
htail_i tail_half 0 vsense_i 0.5
htail_q tail_mean tail_half vsense_q 0.5

* the gate mean plus 30 V/A of the tail mean, whose noise gives the correlation of the two
ecombined_gate combined_half 0 gate_mean 0 1
ecombined_tail combined combined_half tail_mean 0 30

.control
set wr_singlescale
set wr_vecnames
op

* noise needs an ac value at its input, whose input-referred figure goes unused
alter vvtune acmag = 1
noise v(gate_mean) vvtune dec 20 100k 10meg
setplot noise1
wrdata lf_gate.txt onoise_spectrum
noise v(tail_mean) vvtune dec 20 100k 10meg
setplot noise3
wrdata lf_tail.txt onoise_spectrum
noise v(combined) vvtune dec 20 100k 10meg
setplot noise5
wrdata lf_combined.txt onoise_spectrum
.endc
