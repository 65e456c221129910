bank capacitance per band code at 6 GHz, i tank of qvco
.param code=0
vsupply vdd 0 {vdd}
xbias vdd 0 0 vdd vbn_i vbn_q vbn_buf vref vdd 0 bias

vvtune vtune_drive 0 0.6
rvtune vtune_drive vtune 1k
vband0 band0_drive 0 {vdd*(code-2*floor(code/2))}
rband0 band0_drive band0 1k
vband1 band1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
rband1 band1_drive band1 1k
vband2 band2_drive 0 {vdd*floor(code/4)}
rband2 band2_drive band2 1k

* i tank driven at the centre-tap level, q tank held there
vp i_tp 0 dc {vdd} ac 0.5
vn i_tn 0 dc {vdd} ac 0.5 180
vq_p q_tp 0 dc {vdd}
vq_n q_tn 0 dc {vdd}

xdut i_tp i_tn q_tp q_tn vbn_i vbn_q vtune vref band0 band1 band2 0 qvco

.control
* the capacitance of the whole tank side of qvco; only its steps are the bank's
* string variables outlive each analysis, so they carry the last code's capacitance
set least = 1e9
set last = 0
foreach value 0 1 2 3 4 5 6 7
  alterparam code=$value
  reset
  ac lin 1 6g 6g
  let femto = imag((i(vn) - i(vp)) / 2) / (2 * pi * 6e9) * 1e15
  echo "c_code{$value}_ff = $&femto"
  if $value > 0
    let step = femto - $last
    let least = $least
    if step < least
      set least = "$&step"
    end
  end
  set last = "$&femto"
end
echo "least_step_ff = $least"
.endc
.end
