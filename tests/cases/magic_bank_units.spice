* qvco, extracted by Magic; a MOS line with m stands for m fingers alike
.subckt qvco i_tp i_tn q_tp q_tn vbn_i vbn_q vtune vref band0 band1 band2 vss
X0 net_10_20 band1 net_10_30 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u m=16 pre_layout=0
X1 net_40_30 band1 net_40_20 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u m=16 pre_layout=0
X2 i_tp net_10_20 cap_cmim l=8u w=8u
X3 net_10_30 i_tn cap_cmim l=8u w=8u
X4 i_tp net_40_20 cap_cmim l=8u w=8u
X5 net_40_30 i_tn cap_cmim l=8u w=8u
X6 i_tp i_tn xosc_i_xcore_sp vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u m=48 pre_layout=0
X7 xosc_i_xcore_sp xosc_i_xcore_cpg xosc_i_xcore_tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u m=96 pre_layout=0
X8 i_tp i_tn xosc_i_xcore_tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u m=2 pre_layout=0
X9 i_tn i_tp xosc_i_xcore_sn vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u m=48 pre_layout=0
X10 xosc_i_xcore_sn xosc_i_xcore_cng xosc_i_xcore_tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u m=96 pre_layout=0
X11 i_tn i_tp xosc_i_xcore_tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u m=2 pre_layout=0
X12 xosc_i_xcore_tail vbn_i vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.4u m=64 pre_layout=0
X13 vss xosc_i_xvaractor_gp vss vss sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u m=48 pre_layout=0
X14 vss xosc_i_xvaractor_gn vss vss sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u m=48 pre_layout=0
X15 xosc_i_xbank_bias0 band0 vref vref sg13_lv_pmos ad=0.095p pd=0.88u as=0.095p ps=0.88u w=0.5u l=0.13u m=1 pre_layout=0
X16 xosc_i_xbank_bias0 band0 vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u m=1 pre_layout=0
X17 xosc_i_xbank_bias1 band1 vref vref sg13_lv_pmos ad=0.095p pd=0.88u as=0.095p ps=0.88u w=0.5u l=0.13u m=1 pre_layout=0
X18 xosc_i_xbank_bias1 band1 vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u m=1 pre_layout=0
X19 xosc_i_xbank_bias2 band2 vref vref sg13_lv_pmos ad=0.095p pd=0.88u as=0.095p ps=0.88u w=0.5u l=0.13u m=1 pre_layout=0
X20 xosc_i_xbank_bias2 band2 vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u m=1 pre_layout=0
X21 xosc_i_xbank_a0 band0 xosc_i_xbank_b0 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u m=16 pre_layout=0
X22 xosc_i_xbank_a3 band2 xosc_i_xbank_b3 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u m=16 pre_layout=0
X23 xosc_i_xbank_a4 band2 xosc_i_xbank_b4 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u m=16 pre_layout=0
X24 xosc_i_xbank_a5 band2 xosc_i_xbank_b5 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u m=16 pre_layout=0
X25 xosc_i_xbank_a6 band2 xosc_i_xbank_b6 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u m=16 pre_layout=0
X26 q_tp q_tn xosc_q_xcore_sp vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.4p ps=2.4u w=2u l=0.13u m=24 pre_layout=0
X27 xosc_q_xcore_sp q_tn q_tp vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.38p ps=2.38u w=2u l=0.13u m=24 pre_layout=0
X28 xosc_q_xcore_sp xosc_q_xcore_cpg xosc_q_xcore_tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u m=96 pre_layout=0
X29 q_tp q_tn xosc_q_xcore_tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u m=2 pre_layout=0
X30 q_tn q_tp xosc_q_xcore_sn vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u m=48 pre_layout=0
X31 xosc_q_xcore_sn xosc_q_xcore_cng xosc_q_xcore_tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u m=96 pre_layout=0
X32 q_tn q_tp xosc_q_xcore_tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u m=2 pre_layout=0
X33 xosc_q_xcore_tail vbn_q vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.4u m=64 pre_layout=0
X34 vss xosc_q_xvaractor_gp vss vss sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u m=48 pre_layout=0
X35 vss xosc_q_xvaractor_gn vss vss sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u m=48 pre_layout=0
X36 xosc_q_xbank_bias0 band0 vref vref sg13_lv_pmos ad=0.095p pd=0.88u as=0.095p ps=0.88u w=0.5u l=0.13u m=1 pre_layout=0
X37 xosc_q_xbank_bias0 band0 vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u m=1 pre_layout=0
X38 xosc_q_xbank_bias1 band1 vref vref sg13_lv_pmos ad=0.095p pd=0.88u as=0.095p ps=0.88u w=0.5u l=0.13u m=1 pre_layout=0
X39 xosc_q_xbank_bias1 band1 vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u m=1 pre_layout=0
X40 xosc_q_xbank_bias2 band2 vref vref sg13_lv_pmos ad=0.095p pd=0.88u as=0.095p ps=0.88u w=0.5u l=0.13u m=1 pre_layout=0
X41 xosc_q_xbank_bias2 band2 vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u m=1 pre_layout=0
X42 xosc_q_xbank_a0 band0 xosc_q_xbank_b0 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u m=16 pre_layout=0
X43 xosc_q_xbank_a1 band1 xosc_q_xbank_b1 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u m=16 pre_layout=0
X44 xosc_q_xbank_a2 band1 xosc_q_xbank_b2 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u m=16 pre_layout=0
X45 xosc_q_xbank_a3 band2 xosc_q_xbank_b3 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u m=16 pre_layout=0
X46 xosc_q_xbank_a4 band2 xosc_q_xbank_b4 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u m=16 pre_layout=0
X47 xosc_q_xbank_a5 band2 xosc_q_xbank_b5 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u m=16 pre_layout=0
X48 xosc_q_xbank_a6 band2 xosc_q_xbank_b6 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u m=16 pre_layout=0
X49 vref net_50_50 vss rppd l=132u w=0.5u b=0
X50 net_50_50 xosc_q_xvaractor_gp vss rppd l=132u w=0.5u b=0
Cw0 net_10_20 vss 2.5e-15
Cw1 net_40_30 i_tn 1.5e-15
Cw2 i_tp net_77_77 0.4e-15
Rfloat0 net_77_77 0 1e15
Cw3 net_50_50 vss 0.3e-15
.ends qvco
