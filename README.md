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

RESULTS_TABLE

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | input, static | high enables bias, cores and buffers |
| vtune | input, analog | 0 to 1.2 V from the loop filter, frequency rises with vtune |
| band2, band1, band0 | input, static | band code, 0 is the highest band |
| trim2, trim1, trim0 | input, static | core tail trim, 0.25 mA a step, code 4 gives 4 mA |
| i_p, i_n, q_p, q_n | output | CML outputs, Q lags I by 90 degrees |

The subcircuit is `intquadvco en vtune band0 band1 band2 trim0 trim1 trim2 i_p i_n q_p q_n vdd vss`
in cells/intquadvco.spice. Each output is meant to drive 100 fF plus one mixer LO input. The tank
inductors (1 nH differential, Q of 10 at 6 GHz) are a lumped model in cells/tank_inductor.spice,
because the PDK has no inductor model.

## Operation

With en low the reference is cut and every tail gate is held at vss, so the IP draws only leakage.
When en rises the bias settles in under 8 ns and the cores start from their own noise. The band code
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
| doc/ | design notes, the design review and the attempt records |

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
