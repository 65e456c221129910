.subckt varactor tp tn vtune vss

* coupling caps, about 4x the varactor c at zero bias
xcc_p tp gp cap_cmim w=31u l=31u
xcc_n tn gn cap_cmim w=31u l=31u

* varactors, gate to well is -vtune
xvar1 gp well gn vss sg13_hv_svaricap w=9.74u l=0.8u Nx=10
xvar2 gp well gn vss sg13_hv_svaricap w=9.74u l=0.8u Nx=10

* gate and well bias, 40 kohm
xrg_p gp vss vss rppd w=0.5u l=77u
xrg_n gn vss vss rppd w=0.5u l=77u
xrw vtune well vss rppd w=0.5u l=77u

* wire loads, estimated
cw_gp gp vss 3f
cw_gn gn vss 3f
cw_well well vss 3f

.ends varactor
