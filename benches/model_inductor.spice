* 1 A into tp and out of tn, so v(tp) - v(tn) is the differential impedance
xinductor tp tn ct tank_inductor
vct ct 0 {vdd}
idrive tn tp dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac lin 11 5.4g 6.4g
let r = real(v(tp) - v(tn))
let x = imag(v(tp) - v(tn))
wrdata model_inductor.txt r x
.endc
