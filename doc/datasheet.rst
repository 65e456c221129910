intquadvco
==========

intquadvco is a quadrature LC VCO for 5.6 to 6.2 GHz, hard IP on IHP SG13G2 with sg13_lv devices,
that drives the I and Q mixers of a transceiver LO. Two identical NMOS-only cores use the stacked
double cross-coupled negative resistance with series quadrature coupling: each core's
cross-coupled pair (msw) returns to its tail through coupling transistors (mcp) that the other core
drives, and a small cross-coupled pair (mxc) runs beside the stack. Each tank has a lumped 1 nH
inductor with its centre tap at vdd, an accumulation-mode varactor tuned by vtune and a 3-bit
switched cap_cmim bank. A beta-multiplier reference with a 3-bit trim sets both core tails, and two
CML buffers drive the outputs. The IP has no clock and no logic, and every control is a static pin.

Block diagram
-------------

::

                       vdd
            +-----------+------------+
      tank_inductor I          tank_inductor Q
        i_tp    i_tn             q_tp    q_tn
    varactor, band bank       varactor, band bank      <- vtune, band2..0
        core I   <--- q_tp, q_tn ---   core Q
                 --- i_tn, i_tp --->
          |  vbn_i                   |  vbn_q
    +-----+--------------------------+-----+
    |  bias: beta multiplier, start-up,     |  <- en, trim2..0
    |  vref, vbn_buf                        |
    +-----+--------------------------+-----+
          |                          |
      buffer I                   buffer Q
      i_p  i_n                   q_p  q_n

qvco (both cores, their coupling devices, varactors, band banks and the cross wiring) is drawn and
simulated from its extraction. The bias block, the buffers and the tank inductors are schematics.

Pins
----

======================= =============== ===============================================================
Pin                     Direction       Description
======================= =============== ===============================================================
vdd, vss                supply          1.08 to 1.32 V
en                      input, static   high enables the bias, both cores and both buffers; raise it
                                        after vdd has settled
vtune                   input, analog   0 to 1.2 V from the loop filter, the frequency falls as vtune rises
                                        (a DC load of 48 to 61 kohm to 0.68 to 0.71 V, en high or low, and at
                                        least 1.6 MHz to the varactor gates; Band and tuning)
band2, band1, band0     input, static   band code, 0 is the highest band
trim2, trim1, trim0     input, static   core tail trim, code 4 is the nominal
i_p, i_n                output          I, CML, differential
q_p, q_n                output          Q, CML, differential, lags I by 90 degrees
======================= =============== ===============================================================

The subcircuit is ``intquadvco en vtune band0 band1 band2 trim0 trim1 trim2 i_p i_n q_p q_n vdd
vss`` in cells/intquadvco.spice. Logic levels on the static pins follow vdd. Each output drives 100
fF plus one mixer LO input.

Operation
---------

Enable
~~~~~~

With en low the beta multiplier is cut and every tail gate is held at vss. vref, the reference of
the varactor dividers and the bank's bit feeds, is never gated, so the varactor gates and the
bank's off bits stay biased while the IP is off. With en low the IP draws 29 to 56 uA over the
corners, nearly all of it in the vref generator (vtune_port bench). After en rises the core tails
reach 90% of their final current within 4.9 ns at tt and 7.8 ns at slow, and 98% within 6.9 and
10.3 ns (the bias block alone with its tails held at 0.4 V, trim code 0, design notes), and the
cores start from their own noise (start-up under Electrical
characteristics). Each core tail gate then runs through a low-pass filter of about 25 kHz, which
a bypass holds shorted until 0.75 to 2.6 us after the bias is up, so the filter does not slow
start-up.

Start-up and settling count from en rising on a settled vdd. With en tied to vdd, start-up after a
fast supply ramp fails the 20 ns of the startup row at slow_cold, and after a slow ramp the bypass
releases before vdd is up, so the tails start high and the frequency, the supply current and the
device voltages settle only through the filter.

Band and tuning
~~~~~~~~~~~~~~~

The band code selects one of eight overlapping bands, code 0 the highest, and vtune tunes within
the band. Each varactor gate sits at two thirds of vtune plus one third of vref, which keeps the
gate out of inversion on the swing at vtune 0. Most of the tuning lies above vtune 0.6 V, and the
tuning gain there is several times that near vtune 0. Every bench sets band, trim and
vtune before en rises, and only that order was run.

The vtune pin is a resistive load, the same with en high and low, whose Thevenin model is in the
table below (vtune_port bench of run CI, operating point and .ac of the whole circuit at band 4). The pole
is the least of vtune 0, 0.6 and 1.2 V, from the pin to the mean of the four varactor gates.

==================================  =====  =====  =========  =====
vtune pin                           tt     slow   slow_cold  fast
==================================  =====  =====  =========  =====
Thevenin resistance (kohm)          54.0   61.4   58.7       47.8
Thevenin voltage (V)                0.703  0.679  0.690      0.706
largest current, 0 to 1.2 V (uA)    12.8   10.9   11.5       14.5
pole to the varactor gates (MHz)    1.98   1.62   1.69       2.43
==================================  =====  =====  =========  =====

On transistors the frequency falls monotonically from vtune 0 to 1.2 V in bands 0 and 7, the two
ends of the bank, at every corner (tuning bench, row tuning_monotonic). Bands 1 to 6 are shown
monotonic by the model only.

.. figure:: tuning.png

   Frequency against vtune for the eight bands at tt, slow_cold and fast, trim code 4. The lines
   are the real-number model, from the tables of each corner's model bench. The circles are
   transistors (the tuning bench, bands 0 and 7, extracted qvco) and the squares are the model
   bench's transistor frequencies at vtune 0.6 V, all from run CI. `make plots` draws it from a
   sign-off run.

The model's curves follow the tuning bench's transistor points at bands 0 and 7 as below. `make
tuning-table` writes this table from a sign-off run (RUN_DIR, or TUNING_DIR and MODEL_DIR for
single-bench runs), and it must be written again whenever the tank or its bias changes.

.. include:: tuning_table.rst

Trim
~~~~

The trim code sets each core tail from 22 to 30.75 units in steps of 1.25 units. Of the 22 fixed
units 14 follow the constant-gm reference and 8 the Vgs/R branch, and the trim slices are
constant-gm. Code 0 is 82 to 83% of code 4 at tt, slow and fast and 87% at slow_cold, so the trim
spans more than three sigma of the bias spread at every corner (Bias spread under Design budgets).
The tail at the operating point (run B), in mA:

==== ===== ===== ========= =====
Code tt    slow  slow_cold fast
==== ===== ===== ========= =====
0    5.73  4.80  3.94      7.01
4    6.90  5.82  4.54      8.42
7    7.76  6.56  4.98      9.46
==== ===== ===== ========= =====

Code 0 is the design case for start-up and swing, and the rows startup_trim0_t90 and
startup_trim0_swing hold it at slow and slow_cold. The buffer tails do not follow trim. Their
current is compensated so that the output swing holds over temperature.

Outputs
~~~~~~~

Each buffer is a CML pair at 3 mA with 100 ohm rppd loads. Q lags I by 90 degrees at every corner
run.

.. figure:: qvco_outputs.png

   I and Q outputs at tt, band 4, vtune 0.6 V, trim code 4, the last 1 ns of a 25 ns run from
   enable (qvco bench, run CI, extracted qvco, drawn by `make plots`).

Model
~~~~~

model/intquadvco.sv is a real-number SystemVerilog model with the IP's pins, for the transceiver's
own simulations. It reads one corner's tables (``+tables=DIR``) that the model bench writes from
driven runs of the extracted qvco with its neighbours: the tank's self admittance per band code at
two amplitudes, the varactor's change with vtune, the coupling transadmittance with its lag, the
tank loss, the inductor, the tail and supply current per trim and the buffer's gain. It solves the
phase balance of the two coupled tanks for frequency and amplitude. The quadrature offset with lag
phi is m cos(phi) / ((1 + m sin(phi)) 2Q), and the estimate m/(2Q) without the lag reads 2.3 to
4.6% high (nolag_error_pct of the model bench, run CI). The lag reaches 49 degrees at fast and
74 degrees at slow.

Electrical characteristics
--------------------------

Each figure names the run that made it:

===== ==========================================================================================
Run   What was run
===== ==========================================================================================
CI    `.ci/run` of commit 3a31671 in a clean clone on 2026-12-25, `signoff run
      signoff/intquadvco.toml`. qvco from its extraction, bias, buffers and inductors schematic.
S     `signoff sim signoff/intquadvco.toml BENCH --corner C`, one bench at one corner, on the
      sources of commit 184d65d. qvco from its extraction, bias, buffers and inductors schematic.
X     The crossings (doc/crossings.rst), `make crossings` at commit 2a54b68, qvco from its
      extraction.
T     `signoff sim signoff/intquadvco.toml BENCH --corner C`, one bench at one corner, on the
      sources of commit eb55b1f, which set the trim range to 22 to 30.75 units (design notes, Trim
      code 0 too slow to start at 125 C). qvco from its extraction, bias, buffers and inductors schematic.
B     `make bias-spread` on the same sources: 16 mismatch seeds and the nominal models at the
      operating point of the whole circuit, tt, slow, slow_cold and fast.
E     Whole circuit from en (100 ps edge through 1 kohm, band 4, vtune 0.6 V), 60 ns transients
      on the sources of commit afce815, qvco from its extraction, bias, buffers and inductors
      schematic. The core tail is the sum of the inductor currents of core I, averaged over 1 ns.
OP    Operating points of the bias block with qvco's tanks held at vdd, trim code 4, on the sources
      of commit 930fe2e, schematic bias.
M     The real-number model on the tables that the model bench of run CI wrote at each corner.
PN    `make phase-noise-record` (bands 0 and 7 at vtune 0.2 and 1.0 V, phase_noise bench at tt)
      on the sources of commit 3a31671. qvco from its extraction, bias, buffers and inductors
      schematic.
===== ==========================================================================================

Typical is tt (1.2 V, 27 C). Minimum and maximum are taken over the four corners tt, slow (ss, wcs
passives, 1.08 V, 125 C), slow_cold (the same at -40 C) and fast (ff, bcs passives, 1.32 V, -40 C),
and each names the corner where it falls. Figures are at trim code 4 unless a row says otherwise. A
row with a single corner was run there alone, because the specification states it there.

A clean-clone `.ci/run` of commit 2e9e981, on the present trim range, wiring and run lengths,
met every row at every corner; its figures are in the README. Run CI predates the present trim range and bias reference, which raised the core tail by about
36% at tt (design notes). The rows of the main table come from run CI, except those marked T or
B. The rows of run CI that were run again on run T read as follows, and the rest were not rerun:

============================== ===================================== ==============================
Row                            Run T                                 Run CI
============================== ===================================== ==============================
function_tt                    5.832 GHz                             5.832 GHz
function                       0.610, 0.508, 0.495, 0.711 Vpp        0.582, 0.446, 0.485, 0.682 Vpp
supply_current                 22.5 mA                               17.8 mA
startup                        11.8 ns (slow), 9.3 ns (slow_cold)    16.1, 8.1 ns
coverage_low                   5.435 GHz (tt), 5.312 GHz (slow_cold) 5.414, 5.288 GHz
coverage_high                  6.390 GHz (tt), 6.389 GHz (slow_cold) 6.412, 6.367 GHz
band_overlap                   58 MHz (tt), 41 MHz (slow_cold)       65, 44 MHz
iq_phase                       0.112 deg (tt), 0.020 deg (slow_cold) 0.025, 0.069 deg
iq_phase_mismatch              2.81 deg (slow_cold)                  3.39 deg
buffer_swing                   0.611, 0.517, 0.500, 0.710 Vpp        0.584, 0.477, 0.497, 0.682 Vpp
pushing                        28, 19, 14, 34 MHz                    11, 18, 20, 16 MHz
gm_agreement                   3.0% (tt)                             4.1%
bias_startup                   7.25, 6.05, 4.71, 8.90 mA             5.21, 4.22, 3.87, 6.36 mA
bias_loop                      -5.04, -5.31, -4.86, -5.31 dB         -5.2 to -5.5 dB
vgs_loop_margin                80.1, 84.9, 85.0, 74.0 deg            80.2 to 85.0 deg
vtune_port_current, pole       12.8 uA, 1.97 MHz (tt)                12.8 uA, 1.97 MHz
bank_monotonic                 28.3 fF (tt)                          28.3 fF
settling_error                 0.013% (slow)                         0.008%
block_frequency                5.889 GHz (tt)                        5.887 GHz
phase_noise, phase_noise_total -115.4, -110.6 dBc/Hz (tt)            -113.3, -109.2 dBc/Hz
============================== ===================================== ==============================

Four figures in a line are at tt, slow, slow_cold and fast, and the same corners hold for run CI
where it gives a range. iq_phase_mismatch draws the 16 fixed seeds of the row.

.. csv-table::
   :header: "Parameter", "Conditions", "Min", "Typ", "Max", "Limit", "Unit", "Run"
   :widths: 26, 26, 10, 8, 10, 9, 7, 5

   "Frequency (function_tt)", "band 4, vtune 0.6 V", "", "5.832", "", "5.6 to 6.2", "GHz", "CI"
   "Output swing (function)", "smaller of I and Q, band 4, vtune 0.6 V", "0.446 (slow)", "0.582", "0.682 (fast)", ">= 0.4", "Vpp", "CI"
   "Supply current (supply_current)", "band 4, vtune 0.6 V", "", "17.8", "", "<= 30", "mA", "CI"
   "Lowest frequency (coverage_low)", "all bands, vtune 0 to 1.2 V", "5.274 (slow)", "5.414", "5.535 (fast)", "<= 5.6", "GHz", "CI"
   "Highest frequency (coverage_high)", "all bands, vtune 0 to 1.2 V", "6.341 (slow)", "6.412", "6.434 (fast)", ">= 6.2", "GHz", "CI"
   "Band overlap (band_overlap)", "least of adjacent bands", "44 (slow_cold)", "65", "73 (fast)", ">= 0", "MHz", "CI"
   "Start-up (startup)", "en to 90% of final buffer swing, bands 0 and 7, vtune 0 and 1.2 V", "8.1 (slow_cold)", "not run", "16.1 (slow)", "<= 20", "ns", "CI"
   "Start-up at trim 0 (startup_trim0_t90)", "en to 90% of final buffer swing, trim code 0, band 7 at vtune 1.2 V and band 0 at vtune 0", "9.6 (slow_cold)", "not run", "13.9 (slow)", "<= 20", "ns", "T"
   "Swing at trim 0 (startup_trim0_swing)", "final buffer swing of the same runs, differential", "0.467 (slow)", "not run", "0.470 (slow_cold)", ">= 0.4", "Vpp", "T"
   "I/Q phase error (iq_phase)", "bands 0, 4 and 7, started in the wrong rotation", "0.025 (tt)", "0.025", "0.098 (fast)", "<= 5", "deg", "CI"
   "I/Q phase error, mismatch (iq_phase_mismatch)", "worst of 16 fixed seeds", "2.32 (fast)", "2.76", "3.39 (slow_cold)", "<= 5", "deg", "CI"
   "Buffer output (buffer_swing)", "6.2 GHz, differential", "0.477 (slow)", "0.584", "0.682 (fast)", ">= 0.4", "Vpp", "CI"
   "Frequency pushing (pushing)", "vdd 1.08 to 1.32 V, bands 0, 4 and 7", "11 (tt)", "11", "20 (slow_cold)", "<= 120", "MHz", "CI"
   "Model agreement (model_agreement)", "worst of band codes 0 to 7, vtune 0.6 V", "0.035 (slow)", "0.099", "0.112 (fast)", "<= 1.5", "%", "CI, M"
   "gm agreement (gm_agreement)", "negative conductance, .op against .ac, band 4", "3.2 (fast)", "4.1", "5.4 (slow)", "<= 25", "%", "CI"
   "Tail after supply ramp (bias_startup)", "core tail, 1 us ramp", "3.87 (slow_cold)", "5.21", "6.36 (fast)", ">= 2", "mA", "CI"
   "Bias loop gain (bias_loop)", "beta multiplier, peak", "-5.5 (slow, fast)", "-5.2", "-5.2 (tt, slow_cold)", "<= -2", "dB", "CI"
   "Vgs/R loop phase margin (vgs_loop_margin)", "opened at the gate of xvgs_sense", "74.3 (fast)", "80.2", "85.0 (slow)", ">= 60", "deg", "CI"
   "Vgs/R loop gain near the phase wrap (vgs_loop_wrap_gain)", "largest where the lag is within 10 deg of 180 or beyond", "-20.3 (slow, slow_cold)", "-19.7", "-19.0 (fast)", "<= -10", "dB", "CI"
   "Vgs/R loop gain", "low frequency", "21.4 (slow)", "24.4", "26.5 (fast)", "", "dB", "L"
   "Vgs/R loop unity-gain frequency", "", "317 (slow)", "493", "728 (fast)", "", "MHz", "L"
   "Phase noise (phase_noise), stretch", "1 MHz offset, band 4, Leeson estimate", "", "-113.3", "", "<= -105", "dBc/Hz", "CI"
   "Phase noise, total (phase_noise_total)", "1 MHz offset, band 4, vtune 0.6 V, Leeson with gate and tail FM, estimate", "", "-109.2", "", "<= -105", "dBc/Hz", "CI"
   "Tuning gain", "bands 0 and 7, vtune 0 to 1.2 V", "25 (slow_cold)", "34 to 298", "337 (slow_cold)", "", "MHz/V", "CI"
   "Tuning monotonicity (tuning_monotonic)", "largest rise of frequency with vtune, bands 0 and 7", "-41 (slow)", "-34", "-25 (slow_cold)", "<= 0", "MHz/V", "CI"
   "Bank step (bank_monotonic)", "least capacitance step per code", "24.5 (fast)", "28.3", "32.1 (slow_cold)", ">= 18.5", "fF", "CI"
   "Detune sensitivity (detune_sensitivity), stretch", "I/Q phase per 0.1% tank mismatch", "", "0.64", "", "<= 2.5", "deg", "CI"
   "Block frequency (block_frequency)", "qvco alone, band 4, vtune 0.6 V", "5.756 (slow)", "5.887", "5.997 (fast)", "5.6 to 6.2", "GHz", "CI"
   "Model band overlap (model_band_overlap)", "least of adjacent bands, model", "44.9 (slow_cold)", "62.8", "69.4 (fast)", ">= 0", "MHz", "CI, M"
   "Core tail settling, 90%", "from en, band 4, vtune 0.6 V, before the tail gate filter; slow_cold and fast not run", "", "6.6", "8.4 (slow)", "", "ns", "E"
   "Core tail settling, 98%", "from en, band 4, vtune 0.6 V, before the tail gate filter; slow_cold and fast not run", "", "7.8", "11.7 (slow)", "", "ns", "E"
   "Core tail current", "operating point", "4.54 (slow_cold)", "6.90", "8.42 (fast)", "", "mA", "B"
   "Core tail spread", "one sigma of 16 mismatch seeds, percent of the mean", "2.68 (slow)", "3.24", "3.89 (slow_cold)", "", "%", "B"
   "Power-down supply current", "en low, nearly all in the vref generator", "29.0 (slow_cold)", "40.5", "55.8 (fast)", "", "uA", "CI"
   "vtune pin current (vtune_port_current)", "largest magnitude, vtune 0, 0.6 and 1.2 V, en high", "10.9 (slow)", "12.8", "14.5 (fast)", "<= 15", "uA", "CI"
   "vtune pin pole (vtune_port_pole)", "least of vtune 0, 0.6 and 1.2 V, pin to the mean varactor gate", "1.62 (slow)", "1.97", "2.42 (fast)", ">= 1.5", "MHz", "CI"
   "Mean varactor gate noise", "1 MHz, band 4, vtune 0.6 V, the bench's 1 kohm on vtune noiseless", "10.9 (fast)", "12.6", "14.6 (slow)", "", "nV/rtHz", "CI"
   "Share of the vref generator", "the same", "2.7 (slow_cold)", "3.2", "3.7 (slow)", "", "nV/rtHz", "CI"
   "Frequency settling (settling_error)", "30 to 33 ns after en against 97 to 100 ns, band 4, vtune 0.6 V", "0.008 (slow)", "0.011", "", "<= 0.1", "%", "CI"

The tuning gain is the least and the largest slope between adjacent points of the tuning bench
(vtune steps of 0.1 V below 0.4 V and 0.2 V above). A negative tuning_monotonic figure means that
the frequency falls at every step, at a slope of at least its magnitude. The phase noise figure is
an estimate (What was run and what was not).

Peak device voltages were read at the crossings at 1.32 V and 125 C with trim 7 (tt_hot_high and
ff_hot_high) with en raised on a settled vdd, where the swing is largest and the core tail reaches
10.2 mA, on the sources of run T (`signoff sim benches/crossings.toml crossings --corner C`). Each
is the largest magnitude in core I and buffer I over the two crossings, and each falls at
tt_hot_high.

================================================= =======
Across                                            Peak
================================================= =======
tank node to vss (msw and mxc drain to bulk)      1.90 V
varactor gate to its n-well                       1.51 V
bank switch drain or source to gate               1.38 V
mxc drain to source                               1.34 V
msw drain to gate (differential tank voltage)     1.22 V
buffer input gate to source                       1.18 V
msw drain to source                               1.15 V
================================================= =======

.. figure:: startup_slow.png

   Tank envelopes from enable at slow, band 7, vtune 1.2 V, the slowest case of the startup row
   (startup bench, run CI, extracted qvco, drawn by `make plots`, 18.4 ns to
   90% of the final buffer swing). The I and Q envelopes lie on each other.

Design budgets
--------------

The budgets below were measured on the extracted qvco with the schematic bias, the tank loss and
the tuning range on run S and the rest on runs T and B. The run folders are
build/signoff/intquadvco.sim.BENCH/ at tt and the folder given with ``--out`` at the other corners.

Tank loss against negative conductance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gm bench drives the I tank of qvco differentially at vdd with the Q tank held quiet, band code 0
to 7, vtune 0.6 V. At each code it finds the frequency f0 where the I tank with its core on and its
1 nH inductor has no susceptance. There it takes the tank conductance G_tank (the network with the
core I tail gate at vss, plus the inductor's own conductance) and the core's negative conductance
G_neg (the change of conductance when the tail is switched on). It prints f0_code{k}_ghz,
g_tank_code{k}_ms, g_inductor_code{k}_ms, g_neg_code{k}_ms and ratio_code{k} after the figure of the
gm_agreement row, which the loop leaves as it was.

G_tank in mS, with the inductor's part in parentheses, and f0 at tt:

==== ======== ============ ============ ============ ============
Band f0 (GHz) tt           slow         slow_cold    fast
==== ======== ============ ============ ============ ============
0    6.32     5.49 (2.37)  5.38 (2.41)  5.59 (2.37)  5.57 (2.34)
1    6.18     5.56 (2.48)  5.52 (2.53)  5.69 (2.50)  5.62 (2.44)
2    6.03     5.64 (2.60)  5.66 (2.66)  5.80 (2.63)  5.66 (2.54)
3    5.91     5.72 (2.71)  5.80 (2.79)  5.91 (2.76)  5.71 (2.64)
4    5.76     5.80 (2.84)  5.94 (2.94)  6.02 (2.91)  5.76 (2.76)
5    5.65     5.88 (2.96)  6.07 (3.07)  6.12 (3.04)  5.81 (2.85)
6    5.54     5.96 (3.07)  6.20 (3.20)  6.23 (3.17)  5.87 (2.96)
7    5.44     6.04 (3.19)  6.33 (3.33)  6.34 (3.30)  5.93 (3.05)
==== ======== ============ ============ ============ ============

G_neg hardly moves with the band. It is 7.23 to 7.30 mS at tt, 5.63 to 5.71 mS at slow, 6.68 to
6.76 mS at slow_cold and 8.85 to 8.92 mS at fast. These figures and the two tables predate the
present trim range. On run T, at tt alone, G_neg is 8.87 to 8.94 mS over the bands, G_tank is
unchanged, and the ratio runs from 1.63 at band 0 to 1.47 at band 7. The ratio G_neg / G_tank is the small-signal loop
gain of one core without the other core's coupling:

==== ===== ===== ========= =====
Band tt    slow  slow_cold fast
==== ===== ===== ========= =====
0    1.33  1.06  1.21      1.60
1    1.31  1.03  1.19      1.59
2    1.29  1.00  1.16      1.57
3    1.27  0.98  1.14      1.56
4    1.25  0.95  1.12      1.54
5    1.23  0.93  1.09      1.53
6    1.21  0.91  1.07      1.51
7    1.20  0.89  1.05      1.49
==== ===== ===== ========= =====

At slow the core alone falls below a loop gain of 1 from band 3 down, to 0.89 at band 7. There the
cores still start, within the startup row, only because the quadrature coupling adds gain, which
this bench does not see, so start-up at 125 C and 1.08 V has the least margin of the design. The
inductor is about half of the tank loss. The rest is the varactor, the bank switches, the coupling
gates of core Q and the wiring on the core's inner nodes. Note that the phase_noise bench takes its
tank loss with en low, which switches off both cores, so its parallel resistance
(231 ohm at tt) is not the same quantity as G_tank here.

Runs: build/signoff/intquadvco.sim.gm (tt) and build/signoff/gm_slow, gm_slow_cold and gm_fast
(``--out``).

Tuning range against band overlap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The coverage bench runs every band code at vtune 0 and 1.2 V, and its post prints each band's edges
(band{k}_low_ghz and band{k}_high_ghz) beside the coverage figures. The overlap of band k with band
k+1 is the upper edge of band k+1 less the lower edge of band k. Where band k+1 does not lie below
band k at both edges, the overlap is the lesser edge step instead, so a band out of order reads
zero or negative. The table below is printed by
scripts/plot_bands.py, which also draws coverage_bands.png, from the coverage figures of a run.

==== ============== ============== ============== ==============
Band tt             slow           slow_cold      fast
==== ============== ============== ============== ==============
0    6.170 to 6.412 6.100 to 6.341 6.129 to 6.367 6.204 to 6.434
1    6.049 to 6.276 5.964 to 6.189 5.989 to 6.210 6.099 to 6.316
2    5.929 to 6.143 5.832 to 6.042 5.854 to 6.060 5.994 to 6.199
3    5.819 to 6.021 5.711 to 5.908 5.730 to 5.923 5.897 to 6.092
4    5.696 to 5.884 5.578 to 5.761 5.595 to 5.774 5.787 to 5.971
5    5.599 to 5.778 5.473 to 5.646 5.489 to 5.658 5.701 to 5.876
6    5.503 to 5.672 5.369 to 5.533 5.384 to 5.543 5.615 to 5.781
7    5.414 to 5.575 5.274 to 5.429 5.288 to 5.438 5.535 to 5.694
0/1  105            89             82             112
1/2  94             78             71             101
2/3  91             76             70             98
3/4  65             50             44             73
4/5  82             68             62             89
5/6  73             59             54             80
6/7  72             59             54             79
==== ============== ============== ============== ==============

Edges in GHz and overlaps in MHz, from run CI. Each band spans 150 to 242 MHz, and the bands
overlap by 44 MHz or more, least between bands 3 and 4 at every corner. The range reaches at least
65 MHz below 5.6 GHz (fast) and 141 MHz above 6.2 GHz (slow).

.. figure:: coverage_bands.png

   Band edges at vtune 0 and 1.2 V, trim code 4, extracted qvco, with the 5.6 and 6.2 GHz edges
   dashed.

Swing and headroom at 1.08 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The headroom bench (benches/headroom.sp) runs the whole circuit at 1.08 V as a kicked 10 ns sweep at
bands 0, 4 and 7, vtune 0.6 V, at trim codes 4 and 7, and reads the last 3 ns. The swing is the
smaller of the I and Q differential tank amplitudes (peak). The lowest voltages are those of the
tank nodes, of the msw sources (sp and sn) and of the tail node of core I. The tail device's
saturation voltage comes from a replica beside the circuit, written as the extraction writes the
tail (w=5u l=0.4u, 64 fingers), with its gate at the mean tail gate voltage of the run and its drain
at the lowest tail voltage. The replica's operating point gives the PSP model's vdss. The extracted
devices are renumbered and cannot be probed by name, so the replica stands in for them. The
replica's current, in the last line, lies 2 to 10% above the tail at the operating point (run B),
because the mean tail gate sits 4 to 7 mV higher while the tank swings. Figures in V, run T:

============================== ===== ===== ===== ===== ===== =====
slow (125 C)                   trim 4            trim 7
------------------------------ ----------------- -----------------
Band                           0     4     7     0     4     7
============================== ===== ===== ===== ===== ===== =====
tank swing (differential peak) 0.832 0.691 0.609 0.914 0.774 0.689
lowest tank node               0.606 0.673 0.716 0.563 0.625 0.668
lowest msw source              0.402 0.385 0.374 0.381 0.367 0.358
lowest tail node               0.366 0.346 0.334 0.344 0.328 0.317
tail gate, mean                0.551 0.549 0.548 0.571 0.570 0.569
tail saturation voltage        0.277 0.276 0.275 0.289 0.289 0.288
tail margin                    0.089 0.070 0.059 0.055 0.039 0.029
replica current (mA)           6.14  6.02  5.94  6.90  6.79  6.70
============================== ===== ===== ===== ===== ===== =====

============================== ===== ===== ===== ===== ===== =====
slow_cold (-40 C)              trim 4            trim 7
------------------------------ ----------------- -----------------
Band                           0     4     7     0     4     7
============================== ===== ===== ===== ===== ===== =====
tank swing (differential peak) 0.712 0.573 0.502 0.783 0.638 0.558
lowest tank node               0.664 0.737 0.776 0.624 0.698 0.741
lowest msw source              0.382 0.359 0.347 0.375 0.352 0.339
lowest tail node               0.353 0.328 0.316 0.346 0.321 0.308
tail gate, mean                0.554 0.551 0.550 0.564 0.561 0.560
tail saturation voltage        0.173 0.172 0.171 0.179 0.178 0.177
tail margin                    0.180 0.156 0.145 0.167 0.143 0.131
replica current (mA)           5.00  4.82  4.73  5.51  5.33  5.22
============================== ===== ===== ===== ===== ===== =====

The tail stays in saturation at both 1.08 V corners and every code run. Its least margin is 29 mV
at slow, trim 7 and band 7, at the bottom of its ripple, and 59 mV at trim 4 there, because its
saturation voltage is 0.28 to 0.29 V at 125 C against 0.17 to 0.18 V at -40 C. The tail device
(320 um by 0.4 um) was sized for that case. The tank nodes stay at 0.56 V or above.

Runs: build/signoff/headroom_slow and headroom_slow_cold (``signoff sim signoff/intquadvco.toml
headroom --corner C --out ...``). The bench has no row, and tt and fast were not run.
After the sweep runs lost the tank noise and moved to a 1.5 ps maximum step (design notes, CI over
40 minutes on an idle machine), the bench was run again at slow alone on the project's extraction
of commit 2e9e981: the tail margins read 0.090, 0.071 and 0.059 V at trim 4 and 0.057, 0.040 and
0.029 V at trim 7 (bands 0, 4 and 7), within 1.5 mV of the table. slow_cold was not run again.

Supply current
~~~~~~~~~~~~~~

At tt, trim code 4 and the operating point of the whole circuit, the IP draws 21.6 mA: 13.8 mA in
the two core tails (6.90 mA each, run B) and 7.8 mA in the two buffers, the bias block and vref. The
qvco bench's transient reads 22.5 mA at band 4 and vtune 0.6 V (run T), against 30 mA in the
specification.

Bias spread
~~~~~~~~~~~

The bias_spread bench (benches/bias_spread.tcl, `make bias-spread`, never in CI) runs the whole
circuit's operating point at trim codes 4 and 0 on the corner's models with the kit's mismatch
sections, once for each of the 16 fixed seeds that signoff's mismatch samples 1 to 16 use. It prints
the mean core tail, its one-sigma spread as a percent of the mean (the larger of cores I and Q),
the ratio of code 0 to code 4 and the number of sigma by which code 0 lies below code 4. The I and
Q tails move together from seed to seed, because the spread comes mostly from the shared reference.
Run B:

=================================== ===== ===== ========= =====
Figure                              tt    slow  slow_cold fast
=================================== ===== ===== ========= =====
mean tail, trim 4 (mA)              6.97  5.86  4.59      8.52
spread, trim 4 (%)                  3.24  2.68  3.89      3.41
spread, trim 0 (%)                  3.17  2.70  3.73      3.31
code 0 against code 4 (%)           82.9  82.4  86.6      83.1
code 0 below code 4 (sigma)         5.3   6.6   3.5       4.9
=================================== ===== ===== ========= =====

For code 0 to lie three sigma below code 4 the spread must be at most 5.7, 5.9 and 4.5% at tt,
slow and slow_cold. Sixteen seeds estimate sigma only to about 18%, so these are design figures,
and start-up and swing at code 0 are the rows. At slow, a tail three sigma low at code 0 (4.41 mA)
still lies above code 4 of the design before the present trim range (4.19 mA), which started in
16.1 ns there.

Phase noise
~~~~~~~~~~~

ngspice has no periodic noise analysis, and its devices make no noise in a transient, so every
phase noise figure here is an estimate. The phase_noise bench (benches/phase_noise.tcl) adds three
terms in power at 1 MHz offset:

- The Leeson term (pn_dbc_hz, the stretch row phase_noise) takes the noise current across the I
  tank from .noise at the operating point, the tank's loss with en low and the amplitude of a
  current-limited core, (2/pi) I Rp.
- The gate term takes the noise density of the mean of the four varactor gates from .noise between
  100 kHz and 10 MHz. Both tanks are held at vdd through voltage sources, so neither oscillates,
  and every noise source of the IP is on. The bench's 1 kohm on vtune is noiseless (noisy=0),
  because in the PLL the loop filter sets that impedance. The gain K_gate is the change of
  frequency over the change of the mean gate voltage between two kicked sweep runs of the whole
  circuit at vtune plus and minus 10 mV, each gate voltage taken from the run's operating point.
- The tail term takes the noise density of the mean of the two core tail currents from the same
  .noise, sensed in the sources that hold the tanks. The gain K_tail is the change of frequency
  over the change of the mean tail current between kicked runs at trim codes 4 and 5.

Each frequency noise term is L(fm) = (K v_n)^2 / (2 fm^2). The project row phase_noise_total
holds the sum to -105 dBc/Hz at tt, band 4 and vtune 0.6 V.

The mean gate carries 12.5 to 12.7 nV/rtHz and the mean tail 0.193 nA/rtHz at 1 MHz at every
point (mean tail 5.08 mA). Frequencies are those of the kicked runs at trim 4. Band 4 is from run
CI, bands 0 and 7 from run PN, all extracted qvco at tt.

==== ===== ===== ======== ========== ======= ======== ======== ======== ========
Band vtune f     Leeson   Gate noise K_gate  Gate     K_tail   Tail     Total
     (V)   (GHz) (dBc/Hz) (nV/rtHz)  (MHz/V) (dBc/Hz) (MHz/mA) (dBc/Hz) (dBc/Hz)
==== ===== ===== ======== ========== ======= ======== ======== ======== ========
4    0.6   5.831 -113.3   12.6       -260    -112.7   10.7     -116.7   -109.2
0    0.2   6.399 -112.8   12.6       -121    -119.3   -1.2     -136.1   -111.9
0    1.0   6.227 -113.2   12.5       -445    -108.1   4.8      -123.8   -106.9
7    0.2   5.568 -113.5   12.7       -71     -123.9   16.7     -112.8   -110.0
7    1.0   5.454 -113.7   12.5       -314    -111.1   19.5     -111.5   -107.2
==== ===== ===== ======== ========== ======= ======== ======== ======== ========

These points predate the present trim range. On run T, at band 4 and tt alone, the mean tail is
6.90 mA and the terms read -115.4 (Leeson), -113.1 (gate), -120.4 (tail, at -7.1 MHz/mA) and
-110.6 dBc/Hz in total. Bands 0 and 7 were not rerun.

The total meets -105 dBc/Hz at every point recorded, with the least margin (1.9 dB) in band 0 at
vtune 1.0 V, where the gate gain is largest. The gate noise is now mostly the thermal noise of the
divider resistors (the vref generator's share is 3.2 nV/rtHz at tt, vtune_port bench), and the tail
noise mostly the thermal noise of the two tail gate filter channels. Before the two repairs the
same bench read 82.5 nV/rtHz at the gates and 2.24 nA/rtHz in the tails, and a total of -92.0
dBc/Hz at band 4 (design notes).

The estimate leaves out:

- the cyclostationary up-conversion of the core's own flicker noise, which needs a periodic noise
  analysis;
- the noise of the buffers and of the supply, which the .noise decks hold ideal;
- the Leeson term's own assumptions (the core's noise at its operating point rather than averaged
  over the cycle, the tank's loss with the core off and the current-limited amplitude);
- the correlation between the gate and tail terms. The row takes their sum in power. A third
  .noise run, of the gate mean plus 30 V/A of the tail mean, gives their cross spectrum, and the
  bench prints it as gate_tail_coherence and pn_correlated_dbc_hz. With the filtered reference and
  tail gates the two share no main source any more (coherence below 1e-4 at every point), so the
  correlated figure equals the sum.

The tail term assumes that each core's tail moves the frequency by half as much as both together,
which holds by symmetry. The gains are static, read from operating points, which holds because
1 MHz lies far below the tank's bandwidth.

Runs: build/signoff/intquadvco/spec/phase_noise (band 4, in every sign-off run) and
build/signoff/phase_noise_record (``make phase-noise-record``).

Layout
------

qvco is 384 by 356 um, drawn by layout/qvco.py from the PDK's PCells with the I and Q halves as
mirror images and the tank ports on TopMetal2 at the outer edges. It is DRC clean and LVS matched
(signoff/qvco.toml). layout/README.md gives the floorplan and the sizes drawn. The bias block and
the buffers are not drawn.

.. figure:: qvco_layout.png

   qvco, drawn from build/qvco.gds by `make layout-png`.

What was run and what was not
-----------------------------

In run CI every row of signoff/intquadvco.toml was run at the four sign-off corners, except
function_tt, supply_current, phase_noise, phase_noise_total and detune_sensitivity (tt alone),
startup and settling_error (slow and slow_cold, and tt and slow, alone). iq_phase_mismatch draws 16
fixed mismatch seeds at each of the four corners. The crossings (sf, fs and ff at 1.08 V and 125 C,
tt and ff at 1.32 V and 125 C with trim 7, and passives crossed against transistors) ran once
outside CI, with the results in doc/crossings.rst.

The present trim range and bias reference came after run CI. On their sources the rows
startup_trim0_t90 and startup_trim0_swing ran at slow and slow_cold, and the rows in the table of
run T at the corners named there (Electrical characteristics). Not rerun since: coverage at slow
and fast, iq_phase at slow and fast, iq_phase_mismatch at tt, slow and fast, model_agreement,
model_band_overlap, tuning_monotonic, bank_monotonic away from tt, settling_error at tt,
detune_sensitivity, gm_agreement and block_frequency away from tt, and the crossings other than
tt_hot_high and ff_hot_high.

The following were not run or are not checked:

- Phase noise is not simulated. ngspice has no periodic noise analysis, so the phase_noise figure is
  a Leeson estimate from the noise current across one tank (.noise at the operating point), the
  tank's loss with the core off and the amplitude of a current-limited core, and phase_noise_total
  adds the frequency noise of the varactor gates and the tails to it (Phase noise). Both ran at tt
  alone in run CI, and bands 0 and 7 in run PN.
- The tank inductors are a lumped model (1 nH, Q of 10 at 6 GHz) in cells/tank_inductor.spice,
  because the PDK has no inductor model. No inductance is extracted, and the feeds from qvco to
  the inductors are estimated wire loads.
- The bias block, the buffers and the inductors are schematics with estimated wire loads. signoff
  therefore prints each row as met on the schematic.
- signoff checks neither antennas nor the voltages across devices. The peak device voltages above
  were read once at the crossings. The tank node to vss reaches 1.90 V at tt_hot_high with trim 7,
  above 1.6 V, as a reverse bias of the drain to bulk junction and not across oxide or channel.
- The peak device voltages above come from tt_hot_high and ff_hot_high on the sources of run T.
  The other five crossings (doc/crossings.rst, run X) predate the quiet reference, the tail gate
  filter and the present trim range, and were not rerun. The bootstrapped gates of the tail filter
  bypass reached 1.57 to 1.58 V at 1.32 V before the present trim range (design notes) and were
  not read again. The core tail settling (run E) predates the tail gate filter and the present
  bias reference, and was not rerun.
- The headroom bench ran at slow and slow_cold only, and
  the band edges of the coverage bench at tt only.
- The model rows (model_agreement and model_band_overlap) and the model curves of the tuning figure
  come from the real-number model on its bench's tables. The model's transistor reference is the
  whole circuit at vtune 0.6 V only. Its curves away from 0.6 V are compared with the tuning
  bench at bands 0 and 7 in the table under Band and tuning, which no row holds.
