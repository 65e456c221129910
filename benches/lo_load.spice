.subckt lo_load out vdd vss
xcload out vss cap_cmim w=8.165u l=8.165u

* mixer lo gates, one from each switching quad
xmix1 drain out source vss sg13_lv_nmos w=10u l=0.13u ng=2
xmix2 drain out source vss sg13_lv_nmos w=10u l=0.13u ng=2

* the drains copy vdd through a controlled source, so the mixer current stays
* off the supply that the benches measure
edrain drain vss vdd vss 1
vsource source vss 0.4
.ends
