* qvco, extracted by Magic
.subckt qvco i_tp i_tn q_tp q_tn vbn_i vbn_q vtune vmid band0 band1 band2 vss
X0 net_10_20 band1 net_10_30 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 net_40_30 band1 net_40_20 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 i_tp net_10_20 cap_cmim l=8u w=8u
X3 net_10_30 i_tn cap_cmim l=8u w=8u
X4 i_tp net_40_20 cap_cmim l=8u w=8u
X5 net_40_30 i_tn cap_cmim l=8u w=8u
Cw0 net_10_20 vss 2.5e-15
Cw1 net_40_30 i_tn 1.5e-15
Cw2 i_tp net_77_77 0.4e-15
Rfloat0 net_77_77 0 1e15
.ends qvco
