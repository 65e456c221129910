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

The figures below come from one run of `.ci/run` in a clean clone of commit 2e9e981 on 2026-12-25
(`signoff run signoff/intquadvco.toml`, its tables in build/signoff/intquadvco/spec/). qvco, both
cores with their coupling devices, varactors, varactor dividers, band banks and cross wiring, is
simulated from its extracted layout: the project's extraction build/qvco_extracted.spice, which
holds the schematic's devices finger by finger and every capacitor of Magic's extraction of
build/qvco.gds (layout/README.md). The bias block, the buffers and the tank inductors are
schematics, with estimated wire loads on the lines between them; signoff therefore prints each row
as met on the schematic. Figures are at trim code 4 unless a row names another. The corners are those of the locked limits: tt
(1.2 V, 27 C), slow (ss, wcs passives, 1.08 V, 125 C), slow_cold (the same at -40 C) and fast (ff,
bcs passives, 1.32 V, -40 C).

| Row | Figure | Limit | tt | slow | slow_cold | fast |
|---|---|---|---|---|---|---|
| function_tt | frequency, band 4, vtune 0.6 V (GHz) | 5.6 to 6.2 | 5.809 |  |  |  |
| function | output swing, band 4, vtune 0.6 V (Vpp) | at least 0.4 | 0.609 | 0.508 | 0.495 | 0.710 |
| supply_current | supply current (mA) | at most 30 | 22.5 |  |  |  |
| coverage_low | lowest frequency, all bands and vtune (GHz) | at most 5.6 | 5.407 | 5.285 | 5.285 | 5.501 |
| coverage_high | highest frequency, all bands and vtune (GHz) | at least 6.2 | 6.375 | 6.334 | 6.378 | 6.377 |
| band_overlap | least overlap of adjacent bands (MHz) | at least 0 | 58 | 48 | 41 | 63 |
| startup | enable to 90% of final swing, bands 0 and 7, vtune 0 and 1.2 V (ns) | at most 20 |  | 11.9 | 9.4 |  |
| startup_trim0_t90 | enable to 90% of final swing at trim 0, band 7 at vtune 1.2 V and band 0 at vtune 0 (ns), project row | at most 20 |  | 13.9 | 9.7 |  |
| startup_trim0_swing | final buffer swing at trim 0, the same cases (Vpp), project row | at least 0.4 |  | 0.466 | 0.470 |  |
| iq_phase | I/Q phase error, bands 0, 4 and 7, started in the wrong rotation (deg) | at most 5 | 0.093 | 0.034 | 0.042 | 0.097 |
| iq_phase_mismatch | worst of 16 fixed mismatch seeds (deg) | at most 5 | 2.10 | 2.52 | 2.82 | 1.68 |
| buffer_swing | buffer output at 6.2 GHz (Vpp) | at least 0.4 | 0.612 | 0.518 | 0.500 | 0.710 |
| pushing | frequency shift, 1.08 to 1.32 V, bands 0, 4, 7 (MHz) | at most 120 | 29 | 20 | 14 | 34 |
| model_agreement | model against transistors, worst of band codes 0 to 7 at vtune 0.6 V (%) | at most 1.5 | 0.102 | 0.172 | 0.159 | 0.288 |
| gm_agreement | negative conductance, .op against .ac (%) | at most 25 | 3.2 | 4.0 | 4.5 | 2.5 |
| bias_startup | core tail after a 1 us supply ramp (mA) | at least 2 | 7.25 | 6.05 | 4.71 | 8.90 |
| bias_loop | beta-multiplier loop gain (dB) | at most -2 | -5.0 | -5.3 | -4.9 | -5.3 |
| phase_noise | at 1 MHz, Leeson estimate (dBc/Hz), stretch | at most -105 | -115.4 |  |  |  |
| tuning_monotonic | largest wrong-sign tuning slope, bands 0 and 7 (MHz/V), project row | at most 0 | -35 | -42 | -25 | -30 |
| bank_monotonic | least bank step per code (fF), project row | at least 18.5 | 29.5 | 33.2 | 33.4 | 25.6 |
| vtune_port_current | largest current into the vtune pin, vtune 0 to 1.2 V, en high (uA), project row | at most 15 | 12.8 | 10.9 | 11.5 | 14.5 |
| vtune_port_pole | least pole from vtune to the mean varactor gate (MHz), project row | at least 1.5 | 1.96 | 1.61 | 1.68 | 2.41 |
| settling_error | frequency 30 ns after enable against 100 ns (%), project row | at most 0.1 | 0.017 | 0.011 |  |  |
| vgs_loop_margin | phase margin of the bias block's Vgs/R loop (deg), project row | at least 60 | 80.1 | 84.9 | 85.0 | 74.0 |
| vgs_loop_wrap_gain | Vgs/R loop gain where its phase wraps (dB), project row | at most -10 | -20.2 | -20.8 | -20.9 | -19.3 |
| detune_sensitivity | I/Q phase per 0.1% tank mismatch (deg), stretch | at most 2.5 | 0.63 |  |  |  |
| block_frequency | qvco alone, band 4, vtune 0.6 V (GHz), project row | 5.6 to 6.2 | 5.865 | 5.736 | 5.779 | 5.974 |
| phase_noise_total | at 1 MHz, Leeson with the gate and tail FM terms, estimate (dBc/Hz), project row | at most -105 | -110.8 |  |  |  |
| model_band_overlap | least overlap of adjacent bands of the model (MHz), project row | at least 0 | 54 | 45 | 41 | 60 |

Sweep runs (coverage, tuning, pushing, the buffer search and the model bench) start from their
kick without the tank noise, at a 1.5 ps maximum step, and the iq runs are 11 ns at 2 ps
(doc/design_notes.rst, CI over 40 minutes on an idle machine). Trim code 0 is the design case for start-up: startup_trim0_t90 and startup_trim0_swing hold it to
the start-up and swing limits at slow and slow_cold in the two slowest cases (band 7 at vtune
1.2 V and band 0 at vtune 0). The core tail at trim code 4 is 6.90 mA at tt, and the trim spans
5.73 to 7.76 mA there (doc/datasheet.rst).

Tuning gain, from the tuning bench of the same run (bands 0 and 7, vtune 0 to 1.2 V, steps of 0.1 V
below 0.4 V and 0.2 V above): the frequency falls monotonically with vtune in bands 0 and 7 at
every corner, with a least gain of 25 MHz/V (slow_cold, band 7) and a largest gain of 309 MHz/V
(slow_cold). At tt the gain runs from 35 to 255 MHz/V. Bands 1 to 6 were not run on transistors
across vtune and are shown monotonic by the model only; the datasheet compares
the model's curves with the tuning bench at bands 0 and 7.

The vtune pin is a resistive load, the same with en high and low: 47.8 to 61.4 kohm to 0.68 to
0.71 V over the corners (vtune_port bench of the same run). The varactor dividers return to vref,
a reference of the bias block that en never gates, so with en low the IP draws 40.6 uA at tt, 33.0
uA at slow, 29.0 uA at slow_cold and 55.8 uA at fast, nearly all of it in the vref generator, and
the varactor gates and the bank's off bits need not settle at enable.

The crossings of the corners (sf, fs and ff at 125 C and 1.08 V, tt and ff at 125 C and 1.32 V with
trim 7, sf and ss with bcs passives at trim 0, and passives crossed against transistors) and the
peak device voltages are in doc/crossings.rst, from a run on the present trim range and drawing.
The phase noise figures are estimates,
not simulations of phase noise: ngspice has no periodic noise analysis, so the phase_noise bench
takes the noise current across one tank from .noise at the operating point, the tank's loss with
the core off, and the amplitude (2/pi) I Rp, and applies Leeson's formula. phase_noise_total adds
to it in power the frequency noise of the varactor gates and of the core tails, each a .noise
density at the operating point times a tuning gain from two kicked sweep runs (doc/datasheet.rst,
Phase noise, with bands 0 and 7 at vtune 0.2 and 1.0 V). Q lags I by 90 degrees at every corner.
Open items stand in signoff/pending. doc/datasheet.rst is the reference manual, with the same
figures, the design budgets and the main curves.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | input, static | high enables the bias, both cores and both buffers; raise it after vdd has settled |
| vtune | input, analog | 0 to 1.2 V from the loop filter, frequency falls as vtune rises |
| band2, band1, band0 | input, static | band code, 0 is the highest band |
| trim2, trim1, trim0 | input, static | core tail trim, about 0.29 mA a step at tt, code 4 gives 6.9 mA |
| i_p, i_n, q_p, q_n | output | CML outputs, Q lags I by 90 degrees |

The subcircuit is `intquadvco en vtune band0 band1 band2 trim0 trim1 trim2 i_p i_n q_p q_n vdd vss`
in cells/intquadvco.spice. Each output is meant to drive 100 fF plus one mixer LO input. The tank
inductors (1 nH differential, Q of 10 at 6 GHz) are a lumped model in cells/tank_inductor.spice,
because the PDK has no inductor model.

## Operation

With en low the beta multiplier is cut and every tail gate is held at vss, while vref, the
reference of the varactor dividers and the bank's bit feeds, stays up. When en rises the bias starts
and the cores start from their own noise. Each core tail gate runs through a low-pass filter of
about 25 kHz, which a bypass shorts while the bias starts and releases 0.75 to 1.9 us after enable,
so that the bias reference's noise does not reach the tails. The band code selects one of eight
overlapping bands and vtune tunes within a band. The trim code sets the core tail current from 22 to
30.75 units in steps of 1.25, 5.73 to 7.76 mA at tt (6.90 mA at code 4, the nominal; operating point
of the whole circuit, `make bias-spread`). Code 0 is the design case for start-up and swing. The
buffer tails do not follow trim, and their current is compensated so that the output swing holds
over temperature.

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

qvco is drawn by layout/qvco.py from the kit's PCells, 384 by 356 um, with the I and Q halves as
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
| scripts/layout_resistance.py | the DC resistance from each core's tail source to its nearest vss pin on build/qvco.gds, at most 1 ohm |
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
| `make test` | runs the script tests, draws and extracts qvco and checks the project's layout rules and the tail return resistance on it, then runs `signoff run` on each configuration in signoff/, and prints signoff/pending |

A single bench runs while designing with `signoff sim signoff/intquadvco.toml BENCH --corner tt`.
`make bias-spread`, outside CI, prints the one-sigma spread of the core tail over the 16 fixed
mismatch seeds at tt, slow, slow_cold and fast, about a minute of wall time on two cores.
`make plots` draws the datasheet's plots from the last `make signoff`, and `make tuning-table`
writes its table of the model's curves against the tuning bench. `make phase-noise-record`, outside
CI, runs the phase_noise bench at bands 0 and 7 and vtune 0.2 and 1.0 V for the datasheet's table,
one bench at a time, in about 4 minutes, and exits non-zero while phase_noise_total is missed.

The planted faults are patches that signoff applies to a copy, each rebuilding the drawn block:

| Fault | Patch | Must fail |
|---|---|---|
| coupling_swap | core Q takes its coupling from i_tp and i_tn instead of i_tn and i_tp | iq_phase |
| bank_bit, bank_bit_model | the band bank's 4x bit built from two units, in the schematic and the drawing | bank_monotonic, and the model's model_band_overlap |
| layout_pair_crossed (signoff/qvco.toml) | one common-centroid pair with a crossed drain connection | lvs |
