gm agreement, core I of qvco, op step against ac admittance

* bias block enabled, trim code 4
* core i takes its tail gate through vtail_i, which can cancel it without moving the bias
vdd vdd 0 dc {vdd}
xbias vdd 0 0 vdd vbn_bias vbn_q vbn_buf vmid vdd 0 bias
vtail_i vbn_bias vbn_i dc 0

* band 4, vtune 0.6 V
vvtune vtune_drive 0 0.6
rvtune vtune_drive vtune 1k
rband0 0 band0 1k
rband1 0 band1 1k
rband2 vdd band2 1k

* i tank driven at the centre-tap level, q tank held there
vp tpc 0 dc {vdd} ac 0.5
vn tnc 0 dc {vdd} ac 0.5 180
vstep_p i_tp tpc dc 0
vstep_n i_tn tnc dc 0
vq_p q_tp 0 dc {vdd}
vq_n q_tn 0 dc {vdd}

xdut i_tp i_tn q_tp q_tn vbn_i vbn_q vtune vmid band0 band1 band2 0 qvco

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

* admittance at f0, core on, then with its tail gate at vss, which leaves the loss of
* the varactor, the bank and the coupling gates of core q
alter vstep_p dc = 0
alter vstep_n dc = 0
op
let gate = v(vbn_bias)
set gate = "$&gate"
ac lin 1 5.9e9 5.9e9
let gon = real((i(vstep_n) - i(vstep_p))/2)
set gon = "$&gon"
alter vtail_i dc = $gate
ac lin 1 5.9e9 5.9e9
let gac = -($gon - real((i(vstep_n) - i(vstep_p))/2))

let error = 100*abs($gpred - gac)/gac
echo "negative conductance: op $gpred S, ac $&gac S"
echo "error_pct = $&error"
.endc

.end
