gm agreement, core I of qvco, op step against ac admittance

* bias block enabled, trim code 4
* core i takes its tail gate through vtail_i, which can cancel it without moving the bias
vdd vdd 0 dc {vdd}
xbias vdd 0 0 vdd vbn_bias vbn_q vbn_buf vref vdd 0 bias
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

xdut i_tp i_tn q_tp q_tn vbn_i vbn_q vtune vref band0 band1 band2 0 qvco

* band code and tank inductor for the loss budget, idle until rband0 to rband2 are opened
vband0_set band0_set 0 dc 0
rband0_set band0_set band0 1k
vband1_set band1_set 0 dc 0
rband1_set band1_set band1 1k
vband2_set band2_set 0 dc {vdd}
rband2_set band2_set band2 1k
vind_p ind_p 0 dc {vdd} ac 0.5
vind_n ind_n 0 dc {vdd} ac 0.5 180
xinductor ind_p ind_n vdd tank_inductor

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

* loss budget at each band code
* the frequency is where the I tank with core on and its inductor has no susceptance
alter rband0 = 1e12
alter rband1 = 1e12
alter rband2 = 1e12
op
let supply = v(vdd)
set supply = "$&supply"
foreach code 0 1 2 3 4 5 6 7
  let level = ($code - 2*floor($code/2))*$supply
  set level = "$&level"
  alter vband0_set dc = $level
  let level = (floor($code/2) - 2*floor($code/4))*$supply
  set level = "$&level"
  alter vband1_set dc = $level
  let level = floor($code/4)*$supply
  set level = "$&level"
  alter vband2_set dc = $level

  alter vtail_i dc = 0
  ac lin 81 4e9 8e9
  let susceptance = imag(i(vstep_n) - i(vstep_p) + i(vind_n) - i(vind_p))
  let sweep = real(frequency)
  let f0 = 0
  let k = 1
  while k < length(sweep)
    if susceptance[k-1] < 0 & susceptance[k] >= 0 & f0 = 0
      let f0 = sweep[k-1] + (sweep[k] - sweep[k-1])*susceptance[k-1]/(susceptance[k-1] - susceptance[k])
    end
    let k = k + 1
  end
  if f0 = 0
    echo "code $code: no resonance between 4 and 8 GHz"
  else
    set f0 = "$&f0"
    ac lin 1 $f0 $f0
    let gon = real(i(vstep_n) - i(vstep_p))/2
    set gon = "$&gon"
    let ginductor = real(i(vind_n) - i(vind_p))/2
    set ginductor = "$&ginductor"
    alter vtail_i dc = $gate
    ac lin 1 $f0 $f0
    let goff = real(i(vstep_n) - i(vstep_p))/2
    let gtank = 1e3*(goff + $ginductor)
    let gneg = 1e3*(goff - $gon)
    let ratio = gneg/gtank
    let ginductor = 1e3*$ginductor
    let f0 = $f0/1e9
    echo "f0_code{$code}_ghz = $&f0"
    echo "g_tank_code{$code}_ms = $&gtank"
    echo "g_inductor_code{$code}_ms = $&ginductor"
    echo "g_neg_code{$code}_ms = $&gneg"
    echo "ratio_code{$code} = $&ratio"
  end
end
.endc

.end
