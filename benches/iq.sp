iq phase at three bands, each kicked into the wrong rotation
.include fixture.spice

* the wrong rotation collapses before the right one regrows, which at slow in band 7 reaches its
* full swing only 7 to 8 ns after the kick, so this run is 5 ns longer than the other sweeps
.param sweep=1 rotation=-1 t_sweep=11n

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
