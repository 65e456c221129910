.subckt varactor tp tn vtune vmid vss

* coupling caps, about 6x the varactor c at full accumulation
xcc_p tp gp cap_cmim w=31u l=31u
xcc_n tn gn cap_cmim w=31u l=31u

* accumulation-mode varactors, pmos in its own n-well with source, drain and well at vss
* gate to well is +vtune, so the capacitance rises and the frequency falls with vtune
xvar_p vss gp vss vss sg13_lv_pmos w=48u l=0.5u ng=48
xvar_n vss gn vss vss sg13_lv_pmos w=48u l=0.5u ng=48

* gate bias, two thirds vtune and one third vmid, which keeps the gate out of inversion
* on the swing at vtune 0 and holds its peak near 1.1 V plus the swing at vtune 1.2 V
xrg_p vtune gp vss rppd w=0.5u l=58u
xrg_n vtune gn vss rppd w=0.5u l=58u
xrm_p vmid gp vss rppd w=0.5u l=116u
xrm_n vmid gn vss rppd w=0.5u l=116u

.ends varactor
