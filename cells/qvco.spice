.subckt qvco i_tp i_tn q_tp q_tn vbn_i vbn_q vtune vref band0 band1 band2 vss

* cross coupling, inverted into core q
xosc_i i_tp i_tn q_tp q_tn vbn_i vtune vref band0 band1 band2 vss oscillator
xosc_q q_tp q_tn i_tn i_tp vbn_q vtune vref band0 band1 band2 vss oscillator

.ends qvco
