bank capacitance per band code at 6 GHz
.param code=0
vsupply vdd 0 {vdd}
vband0 band0_drive 0 {vdd*(code-2*floor(code/2))}
rband0 band0_drive band0 1k
vband1 band1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
rband1 band1_drive band1 1k
vband2 band2_drive 0 {vdd*floor(code/4)}
rband2 band2_drive band2 1k

* mid reference as the bias block gives it at tt
vmid vmid 0 0.7
xbank tp tn band0 band1 band2 vmid 0 band_bank

* tank nodes held at vdd as the inductor's centre tap holds them
rfeed_p vdd tp 1g
rfeed_n vdd tn 1g
itest tp tn dc 0 ac 1

.control
* string variables outlive each analysis, so they carry the last code's capacitance
set least = 1e9
set last = 0
foreach value 0 1 2 3 4 5 6 7
  alterparam code=$value
  reset
  ac lin 1 6g 6g
  let femto = imag(1 / (v(tn) - v(tp))) / (2 * pi * 6e9) * 1e15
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
