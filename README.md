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

The figures below come from one run of `.ci/run` in a clean clone of commit 55dd00d on 2026-12-24 (`signoff run
signoff/intquadvco.toml`, its tables in build/signoff/intquadvco/spec/). qvco, both cores with their
coupling devices, varactors, band banks and cross wiring, is simulated from its extracted layout:
the project's extraction build/qvco_extracted.spice, which holds the schematic's devices finger by
finger and every capacitor of Magic's extraction of build/qvco.gds, and which gives the same
frequency as Magic's own netlist at all four corners (layout/README.md). The bias block, the
buffers and the tank inductors are schematics, with estimated wire loads on the lines between
them; signoff therefore prints each row as met on the schematic. Figures are at trim code 4. The
corners are those of the locked limits: tt (1.2 V, 27 C), slow (ss, wcs passives, 1.08 V, 125 C),
slow_cold (the same at -40 C) and fast (ff, bcs passives, 1.32 V, -40 C).

| Row | Figure | Limit | tt | slow | slow_cold | fast |
|---|---|---|---|---|---|---|
| function_tt | frequency, band 4, vtune 0.6 V (GHz) | 5.6 to 6.2 | 5.872 |  |  |  |
| function | output swing, band 4, vtune 0.6 V (Vpp) | at least 0.4 | 0.581 | 0.445 | 0.485 | 0.681 |
| supply_current | supply current (mA) | at most 30 | 18.0 |  |  |  |
| coverage_low | lowest frequency, all bands and vtune (GHz) | at most 5.6 | 5.409 | 5.275 | 5.282 | 5.522 |
| coverage_high | highest frequency, all bands and vtune (GHz) | at least 6.2 | 6.434 | 6.363 | 6.387 | 6.457 |
| band_overlap | least overlap of adjacent bands (MHz) | at least 0 | 79 | 57 | 59 | 95 |
| startup | enable to 90% of final swing, bands 0 and 7, vtune 0 and 1.2 V (ns) | at most 20 |  | 18.4 | 14.3 |  |
| iq_phase | I/Q phase error, bands 0, 4 and 7, started in the wrong rotation (deg) | at most 5 | 0.012 | 0.046 | 0.054 | 0.097 |
| iq_phase_mismatch | worst of 16 fixed mismatch seeds (deg) | at most 5 | 1.29 | 1.51 | 1.79 | 1.17 |
| buffer_swing | buffer output at 6.2 GHz (Vpp) | at least 0.4 | 0.583 | 0.476 | 0.494 | 0.681 |
| pushing | frequency shift, 1.08 to 1.32 V, bands 0, 4, 7 (MHz) | at most 120 | 11 | 11 | 12 | 23 |
| model_agreement | model against transistors, worst of band codes 0 to 7 at vtune 0.6 V (%) | at most 1.5 | 0.098 | 0.032 | 0.056 | 0.090 |
| gm_agreement | negative conductance, .op against .ac (%) | at most 25 | 4.1 | 5.4 | 5.0 | 3.1 |
| bias_startup | core tail after a 1 us supply ramp (mA) | at least 2 | 5.21 | 4.22 | 3.87 | 6.36 |
| bias_loop | beta-multiplier loop gain (dB) | at most -2 | -5.2 | -5.5 | -5.2 | -5.5 |
| phase_noise | at 1 MHz, Leeson estimate (dBc/Hz), stretch | at most -105 | -113.3 |  |  |  |
| tuning_monotonic | largest wrong-sign tuning slope, bands 0 and 7 (MHz/V), project row | at most 0 | -40 | -49 | -29 | -37 |
| bank_monotonic | least bank step per code (fF), project row | at least 18.5 | 28.5 | 32.2 | 32.4 | 24.7 |
| detune_sensitivity | I/Q phase per 0.1% tank mismatch (deg), stretch | at most 2.5 | 0.64 |  |  |  |
| block_frequency | qvco alone, band 4, vtune 0.6 V (GHz), project row | 5.6 to 6.2 | 5.911 | 5.780 | 5.824 | 6.019 |
| model_band_overlap | least overlap of adjacent bands of the model (MHz), project row | at least 0 | 76 | 59 | 59 | 89 |
| phase_noise_total | at 1 MHz, Leeson with the gate and tail FM terms (dBc/Hz), project row, pending | at most -105 | -92.0 |  |  |  |

Tuning gain, from the tuning bench of the same run (bands 0 and 7, vtune 0 to 1.2 V, steps of 0.1 V
below 0.4 V and 0.2 V above): the frequency falls monotonically with vtune in bands 0 and 7 at
every corner run, with a least gain of 29 MHz/V (slow_cold, band 7, vtune 0 to 0.1 V) and a largest
gain of 357 MHz/V (slow_cold, band 0). At tt the gain runs from 40 to 307 MHz/V. Bands 1 to 6 were
not run on transistors across vtune and are shown monotonic by the model only; the datasheet
compares the model's curves with the tuning bench at bands 0 and 7.

The Vgs/R loop of the bias block has its own stability rows, added after that run: vgs_loop_margin
(at least 60 deg) and vgs_loop_wrap_gain (at most -10 dB). `signoff sim signoff/intquadvco.toml
vgs_loop` on the schematic bias of commit afce815 read a phase margin of 79.9, 84.7, 84.3 and
74.0 deg and a gain near the phase wrap of -19.7, -20.3, -20.3 and -18.9 dB at tt, slow, slow_cold
and fast.

Power-down: with en low the IP draws 40.5 uA at tt, 31.8 uA at slow, 29.0 uA at slow_cold and 55.8 uA
at fast, nearly all of it in the vref generator, which stays up so that the varactor gates and the
bank's off bits need not settle at enable (vtune_port bench, operating point). The vtune pin is
the same resistive load with en high and low, 47.8 to 61.4 kohm to 0.68 to 0.71 V over the corners.

The crossings of the corners (sf, fs and ff at 125 C and 1.08 V, tt and ff at 125 C and 1.32 V with
trim 7, and passives crossed against transistors) and the peak device voltages are in
doc/crossings.rst. The startup row holds 8% margin at slow on the
extracted block (18.4 ns against 20 ns), against 17% on the schematic; the design notes give the
cause and the cost of more. The phase noise figure is an estimate, not a simulation of
phase noise: ngspice has no periodic noise analysis, so the phase_noise bench takes the noise
current across one tank from .noise at the operating point, the tank's loss with the core off,
and the amplitude (2/pi) I Rp, and applies Leeson's formula. phase_noise_total adds to it in
power the frequency noise of the varactor gates and of the core tails, each a .noise density at
the operating point times a tuning gain from two kicked sweep runs. Its figure comes from
`signoff sim signoff/intquadvco.toml phase_noise --corner tt` on commit 16e2344 (extracted qvco),
not from the CI run above, and it misses the row because the bias reference's flicker noise
reaches both the varactor gates and the tails (doc/datasheet.rst, Phase noise). Q lags I by 90 degrees at every
corner. Open items stand in signoff/pending. doc/datasheet.rst is the reference manual, with the
same figures, the design budgets and the main curves.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | input, static | high enables bias, cores and buffers |
| vtune | input, analog | 0 to 1.2 V from the loop filter, frequency falls as vtune rises |
| band2, band1, band0 | input, static | band code, 0 is the highest band |
| trim2, trim1, trim0 | input, static | core tail trim, about 0.26 mA a step at tt, code 4 gives 5.1 mA |
| i_p, i_n, q_p, q_n | output | CML outputs, Q lags I by 90 degrees |

The subcircuit is `intquadvco en vtune band0 band1 band2 trim0 trim1 trim2 i_p i_n q_p q_n vdd vss`
in cells/intquadvco.spice. Each output is meant to drive 100 fF plus one mixer LO input. The tank
inductors (1 nH differential, Q of 10 at 6 GHz) are a lumped model in cells/tank_inductor.spice,
because the PDK has no inductor model.

## Operation

With en low the reference is cut and every tail gate is held at vss, so the IP draws only leakage.
When en rises the core tails reach 98% of their final current within 7.8 ns at tt and 11.7 ns at
slow (whole circuit from enable, band 4, vtune 0.6 V, extracted qvco with the schematic bias), and
the cores start from their own noise. The band code selects one of eight overlapping bands and vtune tunes within a band. The trim code sets the core
tail current from 16 to 23 units, about 4.1 to 5.9 mA at tt (5.12 mA at code 4, the nominal; operating
point of the bias block). The buffer tails do not follow trim, and
their current is compensated so that the output swing holds over temperature.

## Model

model/intquadvco.sv is a real-number SystemVerilog model of the IP, one module with its pins, the
analog pins and outputs as reals. At start it reads a set of tables of one corner from the folder
given by `+tables=DIR`, and it stops with an error on a missing or garbled file. The tank
capacitance is the sum of the band code's part and the varactor's change with vtune, at the tank
amplitude. The frequency and amplitude come from the phase balance of the two coupled tanks, the
1 nH inductor with its series loss, the tank's own admittance with the core running, and the
coupling transadmittance with its lag. The core and coupling currents scale with the tail current of
the trim code, the outputs follow the buffer's gain, and the supply current comes from the bias
table.

The model bench (`model`, benches/model.tcl) writes the tables at each corner from runs of the
extracted block and its neighbours, never from the whole-circuit frequency. It drives both tanks
in quadrature at two amplitudes around the oscillation's, in both rotations, and takes the self
admittance from their mean and the coupling from their difference. It then runs the model in
Icarus, runs the whole circuit at vtune 0.6 V at every band code as kicked sweep runs, and prints
the worst frequency error of the eight codes (model_agreement) and the model's own band overlap
(model_band_overlap). To run the model by hand on a sign-off run's tables:

```
iverilog -g2012 -o build/model_report.vvp model/intquadvco.sv benches/model_report.sv
vvp build/model_report.vvp +tables=build/signoff/intquadvco/spec/model/tt/tables
```

## Layout

qvco is drawn by layout/qvco.py from the kit's PCells, 378 by 356 um, with the I and Q halves as
mirror-symmetric copies, the four cross lines equal in length, width and neighbours, and the tank
ports on TopMetal2 at the outer edges. signoff/qvco.toml carries its DRC (zero errors), LVS
(match), Magic's extraction and one row on the block alone. layout/README.md has the floorplan,
the sizes drawn and the figures of both extractions side by side. The bias block and the buffers
are not drawn yet.

![qvco layout](doc/qvco_layout.png)

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file: core, varactor, band_bank (typed out by band_bank.tcl), tank_inductor, bias and buffer, and the levels oscillator, qvco and intquadvco |
| layout/ | layout/qvco.py, which draws qvco from the kit's PCells (`make layout`), and its reference with the floorplan, sizes and figures |
| benches/ | ngspice testbenches, the fixture that drives the pins, and the post-processing that turns waveforms into figures |
| scripts/vcomeasure.py | frequency, I/Q phase, amplitude and start-up time from ngspice waveforms |
| scripts/phasenoise.py | the frequency noise terms of the phase noise estimate and their sum in power, from .noise spectra and sweep runs |
| scripts/admittance.py | fundamental admittance of a driven tank from ngspice waveforms, for the model's tables |
| scripts/plot_*.py | the datasheet's plots (`make plots`, after a sign-off run) |
| scripts/tuning_table.py | the datasheet's table of the model against the tuning bench (`make tuning-table`, after a sign-off run) |
| scripts/qvco_extracted.tcl | the project's extraction of qvco from Magic's netlist and the schematic (`make extracted`) |
| scripts/layout_rules.py | the project's own layout rules (LU.b and the spacing beside wide metal) on build/qvco.gds |
| scripts/layout_png.py | draws doc/qvco_layout.png from build/qvco.gds (`make layout-png`) |
| signoff/ | the sign-off configurations (intquadvco.toml for every row, qvco.toml for the drawn block's DRC, LVS and extraction), the locked limits and the pending list |
| model/ | the real-number SystemVerilog model |
| tests/ | tests of the scripts and of the model, with their fixed cases in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet with its plots, design notes (each design failure with its cause and fix), the design review table and the crossings |

## Verification

The project needs `signoff`, the sign-off tool installed on the design machines, with ngspice 45 and
the IHP SG13G2 PDK under $PDK_ROOT, and Icarus Verilog for the model. signoff simulates every bench at the corners of the locked
limits and holds each figure to the specification. The last line of `signoff run` is its verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
signoff/pending with its reason.

Two commands do all set-up on a fresh machine, each installing the Python packages that it needs:

| Command | Does |
|---|---|
| `make sim` | runs the whole circuit at typical and prints frequency, I/Q phase, output swing and supply current, and writes build/qvco_outputs.png |
| `make test` | runs the script tests, draws and extracts qvco and checks the project's layout rules on it, then runs `signoff run` on each configuration in signoff/, and prints signoff/pending |

A single bench runs while designing with `signoff sim signoff/intquadvco.toml BENCH --corner tt`.
`make plots` draws the datasheet's plots from the last `make signoff`, and `make tuning-table`
writes its table of the model's curves against the tuning bench. `make phase-noise-record`, outside
CI, runs the phase_noise bench at bands 0 and 7 and vtune 0.2 and 1.0 V for the datasheet's table,
one bench at a time, in about 4 minutes, and exits non-zero while phase_noise_total is missed.

The planted faults are patches that signoff applies to a copy, each rebuilding the drawn block:

| Fault | Patch | Must fail |
|---|---|---|
| coupling_swap | core Q takes its coupling from i_tp and i_tn instead of i_tn and i_tp | iq_phase |
| bank_bit, bank_bit_model | the band bank's 4x bit built from two units, in the schematic and the drawing | band_overlap, and the model's model_band_overlap |
| layout_pair_crossed (signoff/qvco.toml) | one common-centroid pair with a crossed drain connection | lvs |
