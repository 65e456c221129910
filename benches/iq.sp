iq phase at three bands, each kicked into the wrong rotation
.include fixture.spice

* the wrong rotation collapses before the right one grows, which took 10 ns at slow in band 7,
* so this run is 4 ns longer than the other sweeps
.param sweep=1 rotation=-1 t_sweep=14n

.tran 2p {t_sweep} 0 2p

.control
save $probes
foreach code 0 4 7
  set control = 0.6
  if $code = 0
    set control = 0
  end
  if $code = 7
    set control = 1.2
  end
  alterparam band=$code
  alterparam vtune=$control
  reset
  run
  wrdata iq{$code}.txt $probes
end
.endc
.end
