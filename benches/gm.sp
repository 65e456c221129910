gm agreement, one core, op step against ac admittance
.include ../cells/core.spice
.include ../cells/bias.spice
.include ../cells/varactor.spice
.include ../cells/band_bank.spice
.include ../cells/oscillator.spice

* tail gate from the bias block, enabled, trim code 4
vdd vdd 0 dc {vdd}
xbias vdd 0 0 vdd vbn vbn_q vbn_buf vmid vdd 0 bias

* tank nodes and coupling inputs held at the centre-tap level
vp tpc 0 dc {vdd} ac 0.5
vn tnc 0 dc {vdd} ac 0.5 180
vstep_p tp tpc dc 0
vstep_n tn tnc dc 0
vcp cp 0 dc {vdd}
vcn cn 0 dc {vdd}

xdut tp tn cp cn vbn 0 core

.control
* differential steps of +-10 mV, central difference
alter vstep_p dc = 5m
alter vstep_n dc = -5m
op
let iplus = (i(vstep_n) - i(vstep_p))/2
set iplus = "$&iplus"
alter vstep_p dc = -5m
alter vstep_n dc = 5m
op
let iminus = (i(vstep_n) - i(vstep_p))/2
let gpred = -($iplus - iminus)/20e-3
set gpred = "$&gpred"

* admittance at f0
alter vstep_p dc = 0
alter vstep_n dc = 0
ac lin 1 5.9e9 5.9e9
let gac = -real((i(vstep_n) - i(vstep_p))/2)

let error = 100*abs($gpred - gac)/gac
echo "negative conductance: op $gpred S, ac $&gac S"
echo "error_pct = $&error"
.endc

.end
