.subckt varactor tp tn vtune vref vss

* coupling caps, about 6x the varactor c at full accumulation
xcc_p tp gp cap_cmim w=31u l=31u
xcc_n tn gn cap_cmim w=31u l=31u

* accumulation-mode varactors, pmos in its own n-well with source, drain and well at vss
* gate to well is +vtune, so the capacitance rises and the frequency falls with vtune
xvar_p vss gp vss vss sg13_lv_pmos w=48u l=0.5u ng=48
xvar_n vss gn vss vss sg13_lv_pmos w=48u l=0.5u ng=48

* gate bias, two thirds vtune and one third vref, in equal units
xrg_p vtune gp vss rppd w=0.5u l=136u
xrm1_p vref mp vss rppd w=0.5u l=136u
xrm2_p mp gp vss rppd w=0.5u l=136u
xrg_n vtune gn vss rppd w=0.5u l=136u
xrm1_n vref mn vss rppd w=0.5u l=136u
xrm2_n mn gn vss rppd w=0.5u l=136u

.ends varactor
