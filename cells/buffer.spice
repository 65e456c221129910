.subckt buffer inp inn outp outn vbn vdd vss
* 20u switches fully on 0.45 V peak at slow_cold, 35 fF on each tank node
xm1 outn inp tail vss sg13_lv_nmos w=20u l=0.13u ng=8
xm2 outp inn tail vss sg13_lv_nmos w=20u l=0.13u ng=8
* 12 units of the bias diode, 3 mA
xtail tail vbn vss vss sg13_lv_nmos w=120u l=0.5u ng=24

* 100 ohm with end resistance
xrp vdd outp vss rppd w=4u l=1.27u
xrn vdd outn vss rppd w=4u l=1.27u

* wire loads, estimated
cinp inp vss 2f
cinn inn vss 2f
coutp outp vss 5f
coutn outn vss 5f
ctail tail vss 2f
.ends
