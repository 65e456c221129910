startup from enable to steady amplitude
.include fixture.spice
.param t_enable=2n

.control
save $probes
tran 2p 32n 0 2p
wrdata startup.txt $probes
.endc
.end
