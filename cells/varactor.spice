.subckt varactor tp tn vtune vref vss

* coupling caps, about 6x the varactor c at full accumulation
xcc_p tp gp cap_cmim w=31u l=31u
xcc_n tn gn cap_cmim w=31u l=31u

* accumulation-mode varactors, pmos in its own n-well with source, drain and well at vss
* gate to well is +vtune, so the capacitance rises and the frequency falls with vtune
xvar_p vss gp vss vss sg13_lv_pmos w=48u l=0.5u ng=48
xvar_n vss gn vss vss sg13_lv_pmos w=48u l=0.5u ng=48

* gate bias, two thirds vtune and one third vref, by units: one to vtune, two to vref
* unit length sets the vtune-to-gate pole against the pin current
xrg_p vtune gp vss rppd w=0.5u l=132u
xrm1_p vref mid_p vss rppd w=0.5u l=132u
xrm2_p mid_p gp vss rppd w=0.5u l=132u
xrg_n vtune gn vss rppd w=0.5u l=132u
xrm1_n vref mid_n vss rppd w=0.5u l=132u
xrm2_n mid_n gn vss rppd w=0.5u l=132u

.ends varactor
