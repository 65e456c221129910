vtune_port pin current, Thevenin model, gate pole and gate noise of the vtune pin
.include fixture.spice

* varactor gates of both cores, and their mean as a noiseless probe
.param gate_mean_scale=0.25
bmean gate_mean 0 v = {gate_mean_scale} * (v(xdut.xqvco.xosc_i_xvaractor_gp) + v(xdut.xqvco.xosc_i_xvaractor_gn) + v(xdut.xqvco.xosc_q_xvaractor_gp) + v(xdut.xqvco.xosc_q_xvaractor_gn))

.control
* string variables outlive each analysis, so they carry figures between operating points
set largest = 0
set least_pole = 1e12

* en high from the operating point (sweep=1), then en low
foreach enable 1 0
  alterparam sweep=$enable
  if $enable > 0
    set state = on
  else
    set state = off
  end
  foreach control 0 0.6 1.2
    alterparam vtune=$control
    reset
    op
    let tail = abs(l.xdut.xinductor_i.lp#branch + l.xdut.xinductor_i.ln#branch)
    if $enable > 0 and tail < 2m
      echo vtune_port: core tail off with en high at vtune $control
      quit 1
    end
    set point = v$control
    strcmp same $point v0.6
    if $same = 0
      set point = v0p6
    end
    strcmp same $point v1.2
    if $same = 0
      set point = v1p2
    end
    let pin = -i(vvtune) * 1e6
    let node = v(vtune)
    let level = v(xdut.vref)
    echo "current_{$state}_{$point}_ua = $&pin"
    echo "vref_{$state}_{$point}_v = $&level"

    * Thevenin model from the ends of the range
    if $control = 0
      set first_pin = "$&pin"
      set first_node = "$&node"
    end
    if $control = 1.2
      let rth = (node - $first_node) / (pin - $first_pin) * 1e3
      let vth = $first_node - $first_pin * rth * 1e-3
      echo "rth_{$state}_kohm = $&rth"
      echo "vth_{$state}_v = $&vth"
    end

    if $enable = 0 and $control = 0.6
      let idd_off = -i(vsupply) * 1e6
      echo "idd_off_ua = $&idd_off"
    end

    if $enable > 0
      let largest = $largest
      if abs(pin) > largest
        let largest = abs(pin)
        set largest = "$&largest"
      end

      * pole of the mean gate against the pin
      alter vvtune ac = 1
      ac dec 40 10k 100meg
      let h = mag(v(gate_mean) / v(vtune))
      let h = h / h[0]
      let below = h lt 0.70710678
      let index = length(h) - mean(below) * length(h)
      let upper = frequency[$&index]
      let lower = frequency[$&index - 1]
      let h_upper = h[$&index]
      let h_lower = h[$&index - 1]
      let pole_mhz = real(lower * exp(ln(upper / lower) * (h_lower - 0.70710678) / (h_lower - h_upper))) / 1e6
      echo "pole_{$point}_mhz = $&pole_mhz"
      let least_pole = $least_pole
      if pole_mhz < least_pole
        set least_pole = "$&pole_mhz"
      end

      * mean gate noise at 1 MHz without the bench's 1 kohm, and the share of vref's generator
      if $control = 0.6
        noise v(gate_mean) vvtune lin 1 1meg 1meg 1
        let all_sources = onoise_spectrum ^ 2 - onoise_rvtune ^ 2
        let reference = onoise_n.xdut.xbias.xvref_follower.nsg13_lv_pmos ^ 2
        let reference = reference + onoise_n.xdut.xbias.xvref_replica.nsg13_lv_pmos ^ 2
        let reference = reference + onoise_n.xdut.xbias.xvref_feed.nr1 ^ 2
        let reference = reference + onoise_n.xdut.xbias.xvref_low.nr1 ^ 2
        let reference = reference + onoise_n.xdut.xbias.xvref_rfilter.nr1 ^ 2
        let reference = reference + onoise_n.xdut.xbias.xvref_pullup.nr1 ^ 2
        let gate_nv = sqrt(all_sources) * 1e9
        let reference_nv = sqrt(reference) * 1e9
        echo "gate_noise_nv = $&gate_nv"
        echo "reference_noise_nv = $&reference_nv"
      end
    end
  end
end
echo "current_ua = $largest"
echo "pole_mhz = $least_pole"
.endc
.end
