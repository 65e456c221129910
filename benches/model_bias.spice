* tanks at rest, with neither kick nor noise
.include fixture.spice
.param sweep=1 kick_peak=0

.control
set bias_probes = ( l.xdut.xinductor_i.lp#branch l.xdut.xinductor_i.ln#branch l.xdut.xinductor_q.lp#branch l.xdut.xinductor_q.ln#branch i(vsupply) )
save $bias_probes
foreach code 0 1 2 3 4 5 6 7
  alterparam trim=$code
  reset
  tran 2p 0.6n 0 2p
  wrdata model_bias_on{$code}.txt $bias_probes
end

* en held low for the whole run
alterparam trim=4
alterparam sweep=0
alterparam t_enable=1
reset
tran 2p 0.6n 0 2p
wrdata model_bias_off.txt $bias_probes
.endc
