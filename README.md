# intquadvco

intquadvco is a 5.6 to 6.2 GHz quadrature LC VCO, hard IP on IHP SG13G2 with sg13_lv devices, for the
LO of a sub-11 GHz transceiver. Two identical NMOS-only cores use the stacked double cross-coupled
negative resistance with series quadrature coupling: in each core the cross-coupled switching pair
returns to its tail through coupling transistors that the other core drives. A varactor and a 3-bit
switched-capacitor bank tune each tank, a beta-multiplier reference with a 3-bit trim biases both
tails, and two CML buffers drive I and Q into the mixers. The IP has no clock and no logic, and every
control is a static pin.

```
                 vdd (inductor centre taps)
            +-----------+-----------+
        tank_inductor           tank_inductor
         i_tp   i_tn             q_tp   q_tn
  varactor, band_bank        varactor, band_bank
         core I  <---- q_tp/q_tn ----  core Q
                 ----- i_tn/i_tp ---->
           |                        |
         buffer I                 buffer Q
         i_p i_n                  q_p q_n
  bias: beta multiplier, start-up, en, trim[2:0] -> core tails, buffer tails
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), from one run of
`signoff run signoff/intquadvco.toml` on 2026-12-24 with the leaf cells as SPICE netlists and
estimated wire loads. Figures are at trim code 4. The transistor corners are those of the locked
limits: tt (1.2 V, 27 C), slow (ss, wcs passives, 1.08 V, 125 C), slow_cold (the same at -40 C) and
fast (ff, bcs passives, 1.32 V, -40 C).

| Row | Figure | Limit | tt | slow | slow_cold | fast |
|---|---|---|---|---|---|---|
| function_tt | frequency, band 4, vtune 0.6 V (GHz) | 5.6 to 6.2 | 5.80 | | | |
| function | output swing, band 4, vtune 0.6 V (Vpp) | at least 0.4 | 0.581 | 0.425 | 0.486 | 0.688 |
| supply_current | supply current (mA) | at most 30 | 15.8 | | | |
| coverage_low | lowest frequency, all bands and vtune (GHz) | at most 5.6 | 5.26 | 5.11 | 5.10 | 5.39 |
| coverage_high | highest frequency, all bands and vtune (GHz) | at least 6.2 | 6.51 | 6.42 | 6.42 | 6.54 |
| band_overlap | least overlap of adjacent bands (MHz) | at least 0 | 99 | 81 | 82 | 113 |
| startup | enable to 90% of final swing (ns) | at most 20 | | 15.1 | 12.2 | |
| iq_phase | I/Q phase error, bands 0, 4 and 7, and starts in the wrong rotation (deg) | at most 5 | 0.012 | 0.009 | 0.010 | 0.008 |
| iq_phase_mismatch | worst of 16 fixed mismatch seeds (deg) | at most 5 | 2.13 | | | |
| buffer_swing | buffer output at 6.2 GHz (Vpp) | at least 0.4 | 0.587 | 0.463 | 0.502 | 0.686 |
| pushing | frequency shift, 1.08 to 1.32 V, bands 0, 4, 7 (MHz) | at most 120 | 16 | 21 | 22 | 15 |
| model_agreement | model against transistors (%) | at most 1.5 | not built | | | |
| gm_agreement | negative conductance, .op against .ac (%) | at most 25 | 2.3 | 2.8 | 2.7 | 1.8 |
| bias_startup | core tail after a 1 us supply ramp (mA) | at least 2 | 4.25 | 3.42 | 3.34 | 5.22 |
| bias_loop | beta-multiplier loop gain (dB) | at most -2 | -5.2 | -5.5 | -5.2 | -5.5 |
| phase_noise | at 1 MHz, Leeson estimate (dBc/Hz), stretch | at most -105 | -115.4 | | | |
| bank_monotonic | least bank step per code (fF), project row | at least 18.5 | 37.3 | 41.5 | 41.6 | 32.9 |
| detune_sensitivity | I/Q phase per 0.1% tank mismatch (deg), stretch | at most 2.5 | 0.52 | | | |

The phase noise figure is an estimate, not a simulation of phase noise: ngspice has no periodic
noise analysis, so the phase_noise bench takes the noise current across one tank from .noise at
the operating point, the tank's loss with the core off, and the amplitude (2/pi) I Rp, and applies
Leeson's formula. The frequency falls as vtune rises. Q lags I by 90 degrees at every corner.
Open items, the model, the layout and the extracted reruns among them, stand in signoff/pending.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | input, static | high enables bias, cores and buffers |
| vtune | input, analog | 0 to 1.2 V from the loop filter, frequency falls as vtune rises |
| band2, band1, band0 | input, static | band code, 0 is the highest band |
| trim2, trim1, trim0 | input, static | core tail trim, 0.25 mA a step, code 4 gives 4 mA |
| i_p, i_n, q_p, q_n | output | CML outputs, Q lags I by 90 degrees |

The subcircuit is `intquadvco en vtune band0 band1 band2 trim0 trim1 trim2 i_p i_n q_p q_n vdd vss`
in cells/intquadvco.spice. Each output is meant to drive 100 fF plus one mixer LO input. The tank
inductors (1 nH differential, Q of 10 at 6 GHz) are a lumped model in cells/tank_inductor.spice,
because the PDK has no inductor model.

## Operation

With en low the reference is cut and every tail gate is held at vss, so the IP draws only leakage.
When en rises the bias settles within about 8 ns and the cores start from their own noise. The band code
selects one of eight overlapping bands and vtune tunes within a band. The trim code sets the core
tail current from 3.0 to 4.75 mA, and code 4 is nominal. The buffer tails do not follow trim, and
their current is compensated so that the output swing holds over temperature.

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file: the leaf cells core, varactor, band_bank, tank_inductor, bias and buffer, and the levels oscillator, qvco and intquadvco |
| benches/ | ngspice testbenches, the fixture that drives the pins, and the post-processing that turns waveforms into figures |
| scripts/vcomeasure.py | frequency, I/Q phase, amplitude and start-up time from ngspice waveforms |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement script, with their fixed cases |
| doc/ | design notes (each design failure with its cause and fix) and the design review table |

## Verification

The project needs `signoff`, the sign-off tool installed on the design machines, with ngspice 45 and
the IHP SG13G2 PDK under $PDK_ROOT. signoff simulates every bench at the corners of the locked
limits and holds each figure to the specification. The last line of `signoff run` is its verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
signoff/pending with its reason.

Two commands do all set-up on a fresh machine, each installing the Python packages that it needs:

| Command | Does |
|---|---|
| `make sim` | runs the whole circuit at typical and prints frequency, I/Q phase, output swing and supply current, and writes build/qvco_outputs.png |
| `make test` | runs the script tests, then `signoff run` on each configuration in signoff/, and prints signoff/pending |

A single bench runs while designing with `signoff sim signoff/intquadvco.toml BENCH --corner tt`.
