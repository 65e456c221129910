coverage over band codes and vtune
.include fixture.spice
.param sweep=1 t_sweep=6n

.tran 2p {t_sweep} 0 {sweep_step}

.control
save $probes
foreach code 0 1 2 3 4 5 6 7
  foreach control 0 1.2
    alterparam band=$code
    alterparam vtune=$control
    reset
    run
    wrdata coverage{$code}v{$control}.txt $probes
  end
end
.endc
.end
