crossings, top and bottom bands with peak device voltages
.include fixture.spice
.param sweep=1 trim={trim_code}

.control
set core = xdut.xqvco.xosc_i
set stress = ( v({$core}_xvaractor_gp) v({$core}_xvaractor_gn) v({$core}_xbank_a0) v({$core}_xbank_b0) v({$core}_xbank_a3) v({$core}_xbank_b3) v(band0) v(band2) v({$core}_xcore_sp) v({$core}_xcore_sn) v({$core}_xcore_tail) v(xdut.xbuffer_i.tail) )
save $probes $stress

foreach code 0 7
  foreach control 0 1.2
    alterparam band=$code
    alterparam vtune=$control
    reset
    tran 2p 10n 0 2p
    wrdata crossings{$code}v{$control}.txt $probes $stress
  end
end

* start-up of the bottom band from enable
alterparam sweep=0
alterparam t_enable=2n
alterparam band=7
alterparam vtune=1.2
reset
tran 2p 32n 0 2p
wrdata crossings_startup.txt $probes $stress
.endc
.end
