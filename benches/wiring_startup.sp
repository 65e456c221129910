start-up of the bottom band from enable at the top of vtune
.include fixture.spice
.param trim={trim_code} t_enable=2n

.tran 2p 32n 0 2p

.control
save $probes
alterparam band=7
alterparam vtune=1.2
reset
run
wrdata startup7v1.2.txt $probes
.endc
.end
