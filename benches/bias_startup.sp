bias_startup whole circuit after a 1 us supply ramp
.include fixture.spice

* enable tied high, so it ramps with the supply
.param supply_start=0 t_ramp=1u t_enable=1p t_rise=1u

* the tank noise starts when the ramp ends, because each noise sample is a breakpoint that holds
* the quiet ramp to 20 ps steps; the cores start from it and settle long before the tail is read
* trrandom ignores its delay on a current source, so each noise current is a vccs of a voltage
.param noise_step=2u noise_sigma=0
vnoise_i noise_i 0 trrandom(2 100p {t_ramp} 0.5 0)
vnoise_q noise_q 0 trrandom(2 100p {t_ramp} 0.5 0)
gnoise_i xdut.i_tp xdut.i_tn noise_i 0 1u
gnoise_q xdut.q_tp xdut.q_tn noise_q 0 1u

* coarser noise steps (the same density at low frequency, a quarter of it at 6 GHz, which only
* delays the cores' start) and a looser tolerance; the figure is a dc current
.option reltol=1e-3

.control
save l.xdut.xinductor_i.lp#branch l.xdut.xinductor_i.ln#branch l.xdut.xinductor_q.lp#branch l.xdut.xinductor_q.ln#branch
tran 50p 1.2u 0 50p
let tail_i = abs(l.xdut.xinductor_i.lp#branch + l.xdut.xinductor_i.ln#branch)
let tail_q = abs(l.xdut.xinductor_q.lp#branch + l.xdut.xinductor_q.ln#branch)
meas tran core_i avg tail_i from=1.15u to=1.2u
meas tran core_q avg tail_q from=1.15u to=1.2u
let tail = 1e3 * min(core_i, core_q)
echo "tail_ma = $&tail"
.endc
.end
