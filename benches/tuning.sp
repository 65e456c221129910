tuning curves of the top and bottom bands
.include fixture.spice
.param sweep=1 t_sweep=6n

.tran 2p {t_sweep} 0 {sweep_step}

.control
save $probes
foreach code 0 7
  foreach control 0 0.1 0.2 0.3 0.4 0.6 0.8 1.0 1.2
    alterparam band=$code
    alterparam vtune=$control
    reset
    run
    wrdata tuning{$code}v{$control}.txt $probes
  end
end
.endc
.end
