startup from enable at both ends of the tuning range
.include fixture.spice
.param t_enable=2n

.tran 2p 32n 0 2p

.control
save $probes
foreach code 0 7
  foreach control 0 1.2
    alterparam band=$code
    alterparam vtune=$control
    reset
    run
    wrdata startup{$code}v{$control}.txt $probes
  end
end
.endc
.end
