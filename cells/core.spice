.subckt core tp tn cp cn vbn vss

* side p
* mxc is kept small so that most of the tail current passes mcp, which sets the coupling ratio.
* mcp is twice msw so that its triode resistance degenerates msw less at start-up
xmsw_p tp tn sp vss sg13_lv_nmos w=96u l=0.13u ng=48
xmcp_p sp cpg tail vss sg13_lv_nmos w=192u l=0.13u ng=96
xmxc_p tp tn tail vss sg13_lv_nmos w=4u l=0.13u ng=2

* side n
xmsw_n tn tp sn vss sg13_lv_nmos w=96u l=0.13u ng=48
xmcp_n sn cng tail vss sg13_lv_nmos w=192u l=0.13u ng=96
xmxc_n tn tp tail vss sg13_lv_nmos w=4u l=0.13u ng=2

* coupling lag
* the stack delay already gives most of the lag, so this resistor is short, which also keeps
* its loss on the other tank low
xrcp_p cp cpg vss rppd w=6u l=0.5u
xrcp_n cn cng vss rppd w=6u l=0.5u

* tail, sixteen times the bias line's diode; sized for saturation at 125 c and 1.08 v at trim 7
xmtail tail vbn vss vss sg13_lv_nmos w=320u l=0.4u ng=64

.ends core
