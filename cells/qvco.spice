.subckt qvco i_tp i_tn q_tp q_tn vbn_i vbn_q vtune vmid band0 band1 band2 vss

* cross coupling, inverted into core q
xosc_i i_tp i_tn q_tp q_tn vbn_i vtune vmid band0 band1 band2 vss oscillator
xosc_q q_tp q_tn i_tn i_tp vbn_q vtune vmid band0 band1 band2 vss oscillator

* wire loads, estimated, cross lines
cw_i_tp i_tp vss 10f
cw_i_tn i_tn vss 10f
cw_q_tp q_tp vss 10f
cw_q_tn q_tn vss 10f
cw_vtune vtune vss 5f

.ends qvco
