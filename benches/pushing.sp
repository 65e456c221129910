pushing over supply at fixed band and vtune 0.6 V
.include fixture.spice
.param sweep=1 t_sweep=6n

.tran 2p {t_sweep} 0 {sweep_step}

.control
save $probes
foreach code 0 4 7
  foreach level 1.08 1.32
    alterparam band=$code
    alterparam supply=$level
    reset
    run
    wrdata pushing{$code}v{$level}.txt $probes
  end
end
.endc
.end
