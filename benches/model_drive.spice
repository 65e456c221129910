* floating sources across both tanks, so the common modes stay free; a source from each node
* to ground sets the wrong amplitude. rotation 1 puts Q lagging I, -1 leading
.include fixture.spice
.param sweep=1 kick_peak=0
.param amplitude=0.6 drive_freq=5.9g rotation=1 t_drive_ramp=0.5n
vdrive_ramp drive_ramp 0 pwl(0 0 {t_drive_ramp} 1)
bdrive_i xdut.i_tp xdut.i_tn v = v(drive_ramp) * {amplitude} * sin(2 * pi * {drive_freq} * time)
bdrive_q xdut.q_tp xdut.q_tn v = v(drive_ramp) * {amplitude} * sin(2 * pi * {drive_freq} * time - {rotation} * pi / 2)

.control
set drive_probes = ( v(xdut.i_tp) v(xdut.i_tn) v(xdut.q_tp) v(xdut.q_tn) i(bdrive_i) i(bdrive_q) l.xdut.xinductor_i.lp#branch l.xdut.xinductor_i.ln#branch l.xdut.xinductor_q.lp#branch l.xdut.xinductor_q.ln#branch v(i_p) v(i_n) )
.endc
