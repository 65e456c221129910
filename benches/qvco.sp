qvco whole circuit at band 4 and vtune 0.6 V
.include fixture.spice

.control
save $probes
tran 2p 25n 0 2p
wrdata qvco.txt $probes
.endc
.end
