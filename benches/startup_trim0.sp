startup from enable at trim code 0, the two slowest cases
.include fixture.spice
.param trim=0

.tran 2p 26n 0 2p

.control
save $probes

alterparam band=7
alterparam vtune=1.2
reset
run
wrdata startup_trim0_7v1.2.txt $probes

alterparam band=0
alterparam vtune=0
reset
run
wrdata startup_trim0_0v0.txt $probes
.endc
.end
