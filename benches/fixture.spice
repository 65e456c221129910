* levels above the leaf cells
.include ../cells/intquadvco.spice
.include lo_load.spice

* pins of intquadvco as the transceiver drives them
.param supply={vdd} band=4 vtune=0.6 trim=4
.param supply_start={supply} t_ramp=100p t_enable=0.2n t_rise=100p

* sweep=1 holds en high from the operating point and kicks both tanks, so a run
* reaches its steady state in a few ns; rotation=-1 kicks Q ahead of I
.param sweep=0 rotation=1 t_sweep=10n
.param kick_peak=2m kick_freq=5.9g t_kick=0.2n t_burst=0.3n
.param enable_start={sweep > 0 ? supply : 0}
.param kick={sweep > 0 ? kick_peak : 0}
.param band_bit0={band-2*floor(band/2)} band_bit1={floor(band/2)-2*floor(band/4)} band_bit2={floor(band/4)}
.param trim_bit0={trim-2*floor(trim/2)} trim_bit1={floor(trim/2)-2*floor(trim/4)} trim_bit2={floor(trim/4)}

vsupply vdd 0 pwl(0 {supply_start} {t_ramp} {supply})

* enable switches with a 100 ps edge through 1 kohm
venable enable_drive 0 pwl(0 {enable_start} {t_enable} {enable_start} {t_enable+t_rise} {supply})
renable enable_drive en 1k

* static pins settle before the run, so they start at their levels
* logic levels follow the supply, as the driving gates would
vvtune vtune_drive 0 {vtune}
rvtune vtune_drive vtune 1k
eband0 band0_drive 0 vdd 0 {band_bit0}
rband0 band0_drive band0 1k
eband1 band1_drive 0 vdd 0 {band_bit1}
rband1 band1_drive band1 1k
eband2 band2_drive 0 vdd 0 {band_bit2}
rband2 band2_drive band2 1k
etrim0 trim0_drive 0 vdd 0 {trim_bit0}
rtrim0 trim0_drive trim0 1k
etrim1 trim1_drive 0 vdd 0 {trim_bit1}
rtrim1 trim1_drive trim1 1k
etrim2 trim2_drive 0 vdd 0 {trim_bit2}
rtrim2 trim2_drive trim2 1k

xdut en vtune band0 band1 band2 trim0 trim1 trim2 i_p i_n q_p q_n vdd 0 intquadvco

* mixer LO inputs
xload_ip i_p vdd 0 lo_load
xload_in i_n vdd 0 lo_load
xload_qp q_p vdd 0 lo_load
xload_qn q_n vdd 0 lo_load

* tank thermal noise for start-up, seeded
* 1.6 uA rms per 10 ps sample is about 7 pA/rtHz, the tank's own noise in the phase_noise bench at tt
* a sweep run starts from its kick and carries no noise: every sample is a breakpoint after which
* ngspice restarts at first order, which damps the tank (0.26% of swing at slow, band 0) and costs
* a third more CPU time
.param noise_step={sweep > 0 ? 1 : 10p} noise_sigma={sweep > 0 ? 0 : 1.6u}

* maximum step of a sweep run: against a 0.5 ps reference, 1.5 ps reads the frequency 0.07 to
* 0.11% low (slow, bands 0 and 7), as the 2 ps runs with the noise's restarts did, and the swing
* within 0.02%; 2 ps without the restarts reads 0.14 to 0.20% low
.param sweep_step=1.5p
inoise_i xdut.i_tp xdut.i_tn trrandom(2 {noise_step} 0 {noise_sigma} 0)
inoise_q xdut.q_tp xdut.q_tn trrandom(2 {noise_step} 0 {noise_sigma} 0)

* kick, a half-sine burst of the carrier across each tank
venvelope envelope 0 pwl(0 0 {t_kick} 0 {t_kick+t_burst/2} 1 {t_kick+t_burst} 0)
bkick_i xdut.i_tp xdut.i_tn i = {kick} * v(envelope) * sin(2 * pi * {kick_freq} * (time - {t_kick}))
bkick_q xdut.q_tp xdut.q_tn i = -{rotation * kick} * v(envelope) * cos(2 * pi * {kick_freq} * (time - {t_kick}))

.control
set wr_singlescale
set wr_vecnames
set probes = ( v(xdut.i_tp) v(xdut.i_tn) v(xdut.q_tp) v(xdut.q_tn) v(i_p) v(i_n) v(q_p) v(q_n) i(vsupply) l.xdut.xinductor_i.lp#branch l.xdut.xinductor_i.ln#branch l.xdut.xinductor_q.lp#branch l.xdut.xinductor_q.ln#branch )
.endc
