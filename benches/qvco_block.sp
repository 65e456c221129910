qvco block alone at band 4 and vtune 0.6 V, kicked from the operating point

vsupply vdd 0 {vdd}

* static pins through 1 kohm, band code 4
vvtune vtune_drive 0 0.6
rvtune vtune_drive vtune 1k
vvref vref_drive 0 0.69
rvref vref_drive vref 1k
rband0 0 band0 1k
rband1 0 band1 1k
rband2 vdd band2 1k

* tail bias, one 0.25 mA unit into a diode of the bias block's unit size, 16 units a tail
ibias_i vdd vbn_i 250u
xdiode_i vbn_i vbn_i 0 0 sg13_lv_nmos w=20u l=0.4u ng=4
ibias_q vdd vbn_q 250u
xdiode_q vbn_q vbn_q 0 0 sg13_lv_nmos w=20u l=0.4u ng=4

xdut i_tp i_tn q_tp q_tn vbn_i vbn_q vtune vref band0 band1 band2 0 qvco
xinductor_i i_tp i_tn vdd tank_inductor
xinductor_q q_tp q_tn vdd tank_inductor

* kick in the right rotation, q a quarter period behind i
venvelope envelope 0 pwl(0 0 50p 1 300p 1 350p 0)
bkick_i i_tp i_tn i = 2m * v(envelope) * sin(2 * pi * 5.9g * time)
bkick_q q_tp q_tn i = -2m * v(envelope) * cos(2 * pi * 5.9g * time)

.control
set wr_singlescale
set wr_vecnames
tran 2p 8n 0 2p
wrdata qvco_block.txt v(i_tp) v(i_tn) v(q_tp) v(q_tn)
.endc
.end
