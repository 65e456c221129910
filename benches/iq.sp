iq phase at three bands and after a start in the wrong rotation
.include fixture.spice

* wrong-rotation start: while the bias comes up, each tank is driven near its frequency
* with Q a quarter period ahead of I, then released at 6 ns
.param kick=0 kick_freq=5.8g
venvelope envelope 0 pwl(0 0 1n 0 1.2n 1 5.8n 1 6n 0)
bkick_i xdut.i_tp xdut.i_tn i = {kick} * v(envelope) * sin(2 * pi * {kick_freq} * time)
bkick_q xdut.q_tp xdut.q_tn i = {kick} * v(envelope) * cos(2 * pi * {kick_freq} * time)

.tran 2p {t_stop} 0 2p

.control
save $probes
foreach strength 0 2m
  foreach code 0 4 7
    set control = 0.6
    set frequency = 5.8g
    if $code = 0
      set control = 0
      set frequency = 6.5g
    end
    if $code = 7
      set control = 1.2
      set frequency = 5.25g
    end
    alterparam band=$code
    alterparam vtune=$control
    alterparam kick=$strength
    alterparam kick_freq=$frequency
    reset
    run
    wrdata iq{$code}k{$strength}.txt $probes
  end
end
.endc
.end
