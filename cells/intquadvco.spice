.subckt intquadvco en vtune band0 band1 band2 trim0 trim1 trim2 i_p i_n q_p q_n vdd vss
xbias en trim0 trim1 trim2 vbn_i vbn_q vbn_buf vref vdd vss bias
xqvco i_tp i_tn q_tp q_tn vbn_i vbn_q vtune vref band0 band1 band2 vss qvco

* tank inductors, outside the drawn block
xinductor_i i_tp i_tn vdd tank_inductor
xinductor_q q_tp q_tn vdd tank_inductor

xbuffer_i i_tp i_tn i_p i_n vbn_buf vdd vss buffer
xbuffer_q q_tp q_tn q_p q_n vbn_buf vdd vss buffer

* wire loads, estimated
* tank to inductor feeds and buffer inputs, about 150 um each
cw_i_tp i_tp vss 12f
cw_i_tn i_tn vss 12f
cw_q_tp q_tp vss 12f
cw_q_tn q_tn vss 12f
* bias lines across the block, about 400 um each
cw_vbn_i vbn_i vss 40f
cw_vbn_q vbn_q vss 40f
cw_vbn_buf vbn_buf vss 60f
cw_vref vref vss 40f
* output pins to the mixer edge
cw_i_p i_p vss 10f
cw_i_n i_n vss 10f
cw_q_p q_p vss 10f
cw_q_n q_n vss 10f
.ends
