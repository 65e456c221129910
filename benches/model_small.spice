* both tanks held by floating sources in quadrature, Q lagging I
.include fixture.spice
.param sweep=1 kick_peak=0
vsmall_i xdut.i_tp xdut.i_tn dc 0 ac 1
vsmall_q xdut.q_tp xdut.q_tn dc 0 ac 1 -90

.control
* en high: tank with its inductor, for the band's small-signal frequency
foreach code 0 1 2 3 4 5 6 7
  alterparam band=$code
  reset
  ac lin 89 4.8g 7.0g
  let g = real(-i(vsmall_i))
  let b = imag(-i(vsmall_i))
  wrdata model_small{$code}.txt g b
end

* en low: the network alone, so the inductor's current is added back
alterparam sweep=0
alterparam t_enable=1
foreach code 0 1 2 3 4 5 6 7
  alterparam band=$code
  reset
  ac lin 89 4.8g 7.0g
  let y = -i(vsmall_i) + (l.xdut.xinductor_i.lp#branch - l.xdut.xinductor_i.ln#branch) / 2
  let g = real(y)
  let b = imag(y)
  wrdata model_loss{$code}.txt g b
end
.endc
