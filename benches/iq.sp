iq phase at three bands and after a start in the wrong rotation
.include fixture.spice

* wrong-rotation kick, a current pulse into each tank with Q a quarter period ahead of I
.param kick=0 t_kick=2.5n
ikick_q xdut.q_tp xdut.q_tn pwl(0 0 {t_kick} 0 {t_kick+10p} {kick} {t_kick+30p} {kick} {t_kick+40p} 0)
ikick_i xdut.i_tp xdut.i_tn pwl(0 0 {t_kick+42p} 0 {t_kick+52p} {kick} {t_kick+72p} {kick} {t_kick+82p} 0)

.control
save $probes
foreach strength 0 5m
  foreach code 0 4 7
    set control = 0.6
    if $code = 0
      set control = 1.2
    end
    if $code = 7
      set control = 0
    end
    alterparam band=$code
    alterparam vtune=$control
    alterparam kick=$strength
    reset
    tran 2p 25n 0 2p
    wrdata iq{$code}k{$strength}.txt $probes
  end
end
.endc
.end
