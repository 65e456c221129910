detune one tank by a known capacitance and record the I/Q phase slope
.include fixture.spice

* 2 fF across one tank is about 0.13% of frequency at band 4
.param detune_i=1a detune_q=1a
cdetune_i xdut.i_tp xdut.i_tn {detune_i}
cdetune_q xdut.q_tp xdut.q_tn {detune_q}

.control
save $probes
alterparam detune_i=2f
reset
tran 2p 25n 0 2p
wrdata detune_i.txt $probes
alterparam detune_i=1a
alterparam detune_q=2f
reset
tran 2p 25n 0 2p
wrdata detune_q.txt $probes
.endc
.end
