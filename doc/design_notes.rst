Design notes
============

Each entry is a design failure met on the way, with its cause and the fix. Figures come from the
schematic unless an entry says otherwise.

Bias settled too slowly after enable
------------------------------------

The first bias cell took 12.2 ns at tt and 18.3 ns at slow to bring the core tail to 90% of its
final current after enable, and 16.9 ns and 23.8 ns to 98%, against 8 ns in the budget. The
reference, at L = 1 um, grew slowly once the start-up kick ended, and at 125 C the kick ended at
about 13% of the final current. A stronger or longer kick then failed to turn off at the cold
corners, and slow_cold overshot to 150% during the kick.

The reference devices now use L = 0.5 um (NMOS) and 0.25 um (PMOS) at the same W/L, which cuts the
capacitance inside the loop about four times. The kick is driven through a 63 fF cap_cmim from a
buffered copy of enable, so it starts at the edge, and the line drag was weakened. The tail now
reaches 98% in 5.3, 7.5, 7.6 and 3.1 ns at tt, slow, slow_cold and fast, with at most 9% overshoot.
The cost is a wider corner spread of the tail (3.71 mA at slow against 4.10 mA before) and a larger
random spread (8.1% one sigma at tt, from 24 samples of the static bias).

Buffer tail dropped out at slow_cold
------------------------------------

With a 10 um input pair the buffer needed about 0.9 V of Vgs at 1.5 mA a side, so at slow_cold the
tail node fell to 0.16 V and the swing was 0.43 Vpp. The pair is now 20 um (ng 8), which gives
0.53 Vpp at slow_cold from a 0.45 V tank swing, for 35 fF on each tank node.

Varactor well diode stopped every hot transient
-----------------------------------------------

The first varactor was the PDK's sg13_hv_svaricap with its gates at vss and its well at vtune, so
that the gate-to-well voltage was -vtune. At 125 C every transient stopped at its first timepoint
with the step too small in the varactor's well-to-substrate diode, although the operating point
converged. That diode model has a junction potential of 0.1 V, and the standard temperature
scaling in ngspice drives it negative above about 55 C, to about -0.29 V at 125 C by hand. Its
depletion capacitance is then undefined once the well is reverse-biased by more than the magnitude
of that potential. A varactor alone at ss and 125 C ran with the well at 0.25 V and stopped with it
at 0.3 V, and at 85 C it stopped with the well at 0.6 V. The slow corner is at 125 C, so the planned
bias could not be simulated there. Tuning the svaricap through its gates with the well at vss
avoids the diode but leaves only 32 fF of swing (233 to 265 fF differential), because the useful
part of its C-V curve lies at negative gate-to-well voltage.

The varactor is now an accumulation-mode pair of sg13_lv_pmos devices (48 um by 0.5 um, 48
fingers), each in its own n-well with source, drain and well at vss, gates AC-coupled to the tank
through cap_cmim and biased from vtune through 40 kohm rppd. This is the thin-oxide accumulation
varactor of the specification. Its differential capacitance runs from 42 to 118 fF at tt, 42 to
114 fF at slow and 41 to 116 fF at slow_cold, with no diode in its model that breaks when hot. The
capacitance rises with vtune, so the frequency now falls as vtune rises. Most of the tuning lies
between 0.6 and 1.2 V, so the tuning gain is about five times higher at the top of the vtune range
than at the bottom. The gate sees vtune plus the tank swing, up to about 1.6 V at 1.32 V supply,
which is the limit the plan sets for peak device voltages and is to be checked in the crossing runs.

Static pins that stepped at zero left slow nodes charging
---------------------------------------------------------

The first benches stepped vtune, band and trim from 0 V at the start of each run, as they step en.
The varactor well, fed through 40 kohm into about 1.5 pF, then charged with a time constant of
about 60 ns, and the band bank's switch nodes took tens of nanoseconds through their 98 kohm
returns, so every frequency read in the last nanoseconds of a 25 ns run was still moving. Static
pins now sit at their levels from the operating point, and only en switches during a run.

Quadrature coupling was too weak in the first core
--------------------------------------------------

The first core split each side's current evenly between the msw and mcp stack and a 48 um mxc.
Its large-signal coupling ratio m was about 0.06 (measured on one core driven by sinusoids at the
tank and coupling nodes, with the coupling phase stepped through four quadrants), far below the
0.4 of the plan. Because mxc shares drain and gate with msw, the other core's signal only moved
current between the two paths instead of modulating the core's output. A start in the wrong
rotation took more than 25 ns to recover at tt, slow_cold band 0 at vtune 1.2 V drifted from 91 to
116 degrees, and mismatch seeds at tt drifted as far as 50 degrees.

mxc is now 4 um, mcp is 192 um so that it degenerates msw less, and the lag resistor is short
(w = 6 um, l = 0.5 um), because the stack's own delay already gives most of the lag. m is now 0.44
to 0.63 and the total coupling lag 46 to 77 degrees over bands and corners, so that sin(lag)
exceeds m by at least 0.15 everywhere. Every case read 90.0 degrees within 0.1, and every
wrong-rotation start was back at 90 degrees within about 3 ns of its release. The cost is start-up
margin. The small-signal loop gain of one core at slow_cold, band 7, is about 0.96 for the core alone
and about 1.17 with the coupling counted, against 2.5 in the plan, so start-up there leans on the
coupling and takes 13 to 15 ns.

The loop gain of 2.5 is out of reach in this topology with a Q of 10 inductor. At slow_cold the
tail is 2.42 mA and the bottom band's tank loss is 4.63 mS (3.66 mS in the inductor, 0.51 mS in
the bank switches, 0.33 mS in the coupling gates' RC, 0.13 mS in the varactor), so 2.5 needs
11.6 mS of negative conductance, or about 23 mS of undegenerated gm a side. The stack delivers about
a third of msw's gm, because mcp's triode resistance and the capacitance at msw's source
degenerate it, and mxc, the only undegenerated path, dilutes m micron for micron (48 um of mxc
gives 5.2 mS but m of 0.06). The budget is therefore changed to what the design holds: start-up
within the startup row at slow and slow_cold.

Buffer swing too small at slow_cold
-----------------------------------

With the stronger coupling the tank swing at slow_cold fell to 0.29 V differential peak at band 4,
and the buffer gave 0.39 Vpp, under the 0.4 V of the function row. The core tails followed the
constant-gm reference alone, which gave 2.42 mA at slow_cold against 4.03 mA at tt. Each core line
now takes 4 constant-gm units and a Vgs/R current worth 8 units at tt from the buffer line's Vgs/R
branch, with the trim slices still constant-gm. The tail is 4.05, 3.42, 3.42 and 4.79 mA at tt,
slow, slow_cold and fast (operating point, trim code 4), and the slow_cold swing at band 4 is
0.42 V at the tank and 0.49 Vpp at the buffer. The price is slower start-up at slow, where the
tail fell from 3.71 to 3.42 mA.

Slow start of the bottom band at 125 C
--------------------------------------

At slow (ss, 1.08 V, 125 C) band 7 at the highest capacitance grows with an e-folding time of
about 1.7 ns and reaches full swing only near 24 ns after enable, because its loop gain is close
to 1 (see the coupling note above). A wider mxc (8 or 12 um) gained only about 1 ns. The sweeps
(coverage, iq, pushing) therefore run 28 ns at 1.08 V and 20 ns at higher supplies, and measure the
last 3 to 5 ns. Band 4, which the startup row uses, reaches 90% of its final swing 14.8 ns after
enable at slow and 11.9 ns at slow_cold (schematic, scratch runs of the whole circuit).

Tuning curve folded at the bottom of vtune
------------------------------------------

With the varactor gate biased straight from vtune, the tank swing took the gate 0.35 V below its
mean at tt and 0.42 V at fast, so at vtune 0 it reached -0.39 V and -0.43 V and the varactor
entered inversion, where its capacitance rises again. The frequency rose from vtune 0 to 0.1 V in
band 0 at tt (6.4964 to 6.5022 GHz) and at fast (6.5242 to 6.5410 GHz), and in band 7 at fast,
before falling. From a mean gate bias of 0.2 V upward every band and corner fell monotonically
(kicked sweeps of the whole circuit at bands 0 and 7, gate driven from vtune alone, schematic).

Each gate is now biased by a divider of 30 kohm to vtune and 60 kohm to vmid, so it sits at two
thirds of vtune plus one third of vmid. vmid is the buffer line's mix of constant-gm and Vgs/R
current, about 0.2 mA, into 4 kohm of rppd, which holds it within 0.72 to 0.93 V over the four
corners and the vtune range. The dividers draw vmid up by about 0.13 V from vtune 0 to 1.2 V. The
mean gate bias now runs from 0.26 to 0.30 V at vtune 0 and from 1.07 to 1.10 V at vtune 1.2 V. The
band bank's bit bias was first fed from vmid through 99 kohm, which would have drawn about 50 uA
from vmid at band 7 and moved it with the band code, so each bit's bias node is now driven by a
small inverter supplied from vmid, which draws no static current.

Every band and corner now falls monotonically from vtune 0 to 1.2 V. The least gain, at vtune 0
to 0.1 V, is 26 MHz/V (slow_cold, band 7). The price is tuning gain and band overlap. The largest
gain fell from 562 to 357 MHz/V (slow_cold, band 0), the range of band 7 from 192 to 157 MHz at
slow_cold, and the least overlap of adjacent bands from 81 to 43 MHz (slow_cold, bands 6 and 7).
Coverage still reaches 189 MHz below 5.6 GHz and 200 MHz above 6.2 GHz at the worst corners.
These figures come from kicked sweeps of the whole circuit at trim code 4 (schematic).

vmid follows the supply as the bias currents do. At tt it reads 0.77, 0.83 and 0.89 V at 1.08,
1.2 and 1.32 V, while the core tail reads 4.50, 4.99 and 5.46 mA (operating point of the bias block alone with
the tail drain at 0.4 V, trim code 4).
The largest frequency shift over that supply range is 45 MHz (fast, band 0, vtune 0.6 V).

After enable, the dividers charge the coupling capacitors with a time constant of about 35 ns,
so the frequency is still settling when the start-up runs end. At slow, band 7 at vtune 1.2 V read
5.186 GHz 30 ns after enable against 5.144 GHz once settled. The amplitude is not affected.

Bottom band too slow to start at 125 C
--------------------------------------

The startup row at bands 0 and 7 and both ends of vtune failed at slow: band 7 reached 90% of its
final buffer swing 23.2 ns after enable at vtune 1.2 V and 21.5 ns at vtune 0, against the 20 ns
of the specification (the divider above in place, scratch runs from the en step with the seeded
tank noise of the fixture, schematic). slow_cold took 15.1 ns. At 125 C the constant-gm current
rises and the Vgs/R current falls, and the core lines held only 4 constant-gm units.

Each core line now holds 8 constant-gm units and 8 units' worth of Vgs/R current, and the trim
slices are unchanged. The tail at trim code 4 is now 5.12, 4.22, 3.87 and 6.23 mA at tt, slow,
slow_cold and fast (operating point), and band 7 reaches 90% of its final swing 16.2 ns after
enable at slow and 13.4 ns at slow_cold. Six constant-gm units gave 18.7 ns at slow. Putting the
extra current in the Vgs/R part instead (4 and 12 units) gave 19.6 ns, because the tail at slow then
rose only to 4.09 mA. The cost is supply current, 18.2 mA at tt against 15.9 mA before (band 0,
kicked), and a larger swing at 1.32 V and 125 C, where the varactor gate now peaks at 1.54 V (ff,
trim 7, band 0, vtune 1.2 V).

Power-down current from the bank dividers
-----------------------------------------

With en low the first cut drew 45 uA at tt and 38 uA at slow_cold, mostly in the band bank's bias
dividers, which en did not gate. The bank's bit bias now comes from vmid, which en clamps to vss,
and nothing else in the bank draws static current. With en low the supply current is 0.23 uA at tt,
2.9 uA at slow and below 0.01 uA at slow_cold (6 ns transients from the operating point at band 4
and vtune 0.6 V, schematic). Note that the vtune pin still feeds the four varactor dividers into
the vmid clamp, 27 uA at vtune 0.6 V, which the loop filter must supply.

Sign-off run time
-----------------

The whole `signoff run signoff/intquadvco.toml` took 2404 s for the specification rows and 437 s for
the planted coupling fault on the 8-core design machine, about 48 minutes in all, against an aim of
30 minutes and the 25 minutes of the plan. A later run from a clean clone took 3731 s and 368 s, and
the coverage sweeps at slow and slow_cold (16 runs of 28 ns in one deck) ran past the tool's default
30 minute limit for one deck there, so coverage, iq and pushing now allow 90 minutes. The 16 mismatch
samples of the iq bench (96 transients) and the coverage sweeps take most of the time. A transient of
the whole circuit costs about 3.2 s of CPU per simulated nanosecond at 2 ps steps, about 80 s for a
25 ns run, against 15 s in the plan. The bias_startup bench takes about 6 minutes a corner.

The sweeps now start kicked from the operating point and run 10 ns, the iq bench runs three
kicked runs a sample, and no deck needs more than the default 30 minutes. With qvco drawn and
simulated from the project's extraction, and the mismatch seeds at all four corners, `.ci/run` of commit da77d5d in a
clean clone with a copy of shared/ beside it and an empty HOME took 2072 s (34.5 minutes) on the
8-core design machine on 2026-12-24, against the aim of 45 minutes: 1846 s for the rows of
signoff/intquadvco.toml, 116 s for its planted coupling fault (which redraws and re-extracts
qvco), and about 2 minutes for signoff/qvco.toml (DRC, LVS, Magic's extraction, its row on
Magic's netlist in 93 s, and the crossed-pair fault), the script tests, the layout and the
layout rules. The whole `signoff run` of both configurations thus took about 34 minutes, against
the 35 of the plan. An earlier run of signoff/intquadvco.toml alone, on 6 cores beside other
work, took 44 minutes. A second `.ci/run` in a clean clone, of commit fda94dd (a refactor of the
post-processing and documents only), took 1896 s (31.6 minutes): 1692 s for the rows, 97 s for the
coupling fault, and the same figures to every digit in values.csv.

Drawn tank runs 8% low
----------------------

The first drawn qvco oscillated at 5.36 GHz at tt (band 4, vtune 0.6 V, qvco_block bench on the
project extraction) against 5.92 GHz on the schematic. Magic put 51 fF between tp and tn of each
tank, most of it from the core's tp and tn Metal2 tracks running side by side and from Metal4 tank
lines 1 um apart. The tracks now have sp and sn (or tail) between them, the gate tracks are 1.2 um
apart, and the tank lines run on TopMetal1 4 um apart, which left 22 fF and 5.44 GHz once the core
had its wider current paths. The rest is spread over the tank wiring (3.6% of frequency), the
core's inner nodes (2.5%), the varactor gates (1.6%) and the bank nodes (2.0%).

The fixed capacitor is now 7.4 um square (83 fF) against 12.2 um (225 fF), and the bank is
unchanged. Magic's extraction then gives 5.911, 5.780, 5.824 and 6.019 GHz at tt, slow, slow_cold
and fast, against 5.918, 5.761, 5.783 and 6.054 GHz for the schematic with the 12.2 um capacitor
(`signoff run signoff/qvco.toml` and `signoff sim --schematic`). The schematic alone, with no
wiring, now runs at 6.589 GHz at tt, so every bench that still simulates the schematic in place of
the drawn block reads about 11% high at band 4.

Project extraction ran up to 0.78% above Magic's
-------------------------------------------------

qvco_block (band 4, vtune 0.6 V) on build/qvco_extracted.spice, which then held the schematic's
device lines (w=96u ng=48), gave 5.947, 5.825, 5.861 and 6.041 GHz at tt, slow, slow_cold and
fast, 0.35 to 0.78% above Magic's netlist (5.911, 5.780, 5.824, 6.019 GHz, `signoff run
signoff/qvco.toml -j 2`), with the same wiring capacitors. Magic writes every finger as a device
of ng=1 with pre_layout=0. The kit divides the outer fringe capacitance cfrw by ng, and its
pre_layout=1 default sets a longer overlap lov and another charge length offset dlq in its place,
which does not add up to the fingers' capacitance. Tries at tt, each a scratch copy of the
netlist under a scratch signoff configuration (`signoff sim ... qvco_block --corner tt`):

- pre_layout=0 on the ng lines: 6.305 GHz.
- each device as w/ng, ng=1, m=ng, pre_layout=1, the kit's junction areas shared out per finger:
  5.609 GHz.
- the same with pre_layout=0: 5.912 GHz.
- the same with each finger's as, ad, ps and pd the mean of Magic's fingers of that device:
  5.911 GHz, Magic's figure.

scripts/qvco_extracted.tcl now writes the last form, one line for each schematic device, and
checks that Magic's fingers of each device number ng and add up to its w. The two netlists agree
to the six figures printed at all four corners, 5.91064, 5.7798, 5.82447 and 6.01944 GHz (`signoff
sim ... qvco_block -j 2` on a scratch copy of signoff/qvco.toml with `extracted =
"build/qvco_extracted.spice"`, against the run above). The tt deck takes 7.8 s of CPU against 99.6
s on Magic's netlist. The kit's 4 nm width mismatch draw now falls on one finger's width, so the
mismatch rows read a little more spread than the schematic gives (layout/README.md, Project
extraction).

Mismatch seeds at four corners
------------------------------

iq_phase_mismatch now draws its 16 fixed seeds at tt, slow, slow_cold and fast. On the schematic
(qvco from its levels, no wiring; `signoff sim` of the iq bench, three kicked runs a sample, 64
samples on 5 cores, 19 minutes) the worst error was 1.99 deg at slow_cold (sigma 0.51 deg), 1.64
at slow, 1.48 at tt and 1.40 at fast, well inside 5 deg. The 16 samples at four corners take about
93 CPU minutes on the schematic, the largest part of the sign-off.

Drawn block against the schematic
---------------------------------

The rows below moved by more than 1% from the schematic to the drawn block. Schematic: qvco from
its levels with the fixed capacitor of 12.2 um that the schematic was designed with and no wiring,
`signoff sim` of each bench at the four corners on 2026-12-24 with a scratch configuration (the iq
figures from the mismatch run in the entry above). Extracted: the `.ci/run` of 2026-12-24 in a
clean clone, qvco from its project extraction with the fixed capacitor of 7.4 um. Bias, buffers and
inductors are schematics in both. Figures are tt / slow / slow_cold / fast unless named.

============================== ============================= =============================
Row                            Schematic                     Extracted
============================== ============================= =============================
function (Vpp)                 0.606 / 0.481 / 0.515 / 0.700 0.581 / 0.445 / 0.485 / 0.681
coverage_low (GHz)             5.327 / 5.178 / 5.171 / 5.451 5.409 / 5.275 / 5.282 / 5.522
coverage_high (GHz)            6.570 / 6.493 / 6.508 / 6.600 6.434 / 6.363 / 6.387 / 6.457
band_overlap (MHz)             61 / 45 / 41 / 75             79 / 57 / 59 / 95
startup (ns), slow / slow_cold 16.7 / 13.4                   18.4 / 14.3
iq_phase (deg)                 0.005 / 0.004 / 0.005 / 0.005 0.012 / 0.046 / 0.054 / 0.097
iq_phase_mismatch (deg)        1.48 / 1.64 / 1.99 / 1.40     1.29 / 1.51 / 1.79 / 1.17
buffer_swing (Vpp)             0.605 / 0.499 / 0.519 / 0.699 0.583 / 0.476 / 0.494 / 0.681
pushing (MHz)                  38 / 27 / 19 / 49             11 / 11 / 12 / 23
gm_agreement (%)               2.2 / 2.5 / 2.7 / 1.8         4.1 / 5.4 / 5.0 / 3.1
phase_noise (dBc/Hz), tt       -115.3                        -113.3
tuning, least gain (MHz/V)     39 / 48 / 27 / 34             40 / 49 / 29 / 37
tuning, largest (MHz/V)        331 / 301 / 372 / 336         307 / 283 / 357 / 313
bank_monotonic (fF)            38.1 / 42.4 / 42.5 / 33.7     28.5 / 32.2 / 32.4 / 24.7
detune_sensitivity (deg)       0.55                          0.64
============================== ============================= =============================

function_tt (5.868 against 5.872 GHz), supply current (18.0 mA) and block_frequency (5.918 against
5.911 GHz at tt) moved by less than 1%, because the fixed capacitor was cut by what the wiring
adds across the tank. The causes of the rest:

- Swing, buffer swing, start-up, gm_agreement and phase noise: the wiring puts about 2.7 pF in
  all on qvco's nets, part of it on the core's inner nodes (the stack's sources and the tail) and
  the coupling gates. The inner nodes hang on the tank through the channels of msw and mcp, so
  their capacitance adds loss at 6 GHz as well as shunting the stack's negative conductance: the
  phase_noise bench reads the tank's parallel resistance with the core off as 231 ohm on the drawn
  block against 278 ohm on the schematic at tt (tank Q 6.4 against 7.7). The tank swing at slow
  fell from 0.53 to 0.47 V, so the buffer swing fell and band 7 took 10% longer to start at slow.
  The gm bench's operating-point prediction does not see that capacitance and its .ac admittance
  does, so their gap grew from 2 to 5%. The lower Rp and swing raise the Leeson estimate by 2 dB.
- Coverage, overlap, tuning gain and the bank step: wiring on the bank's switch nodes and on the
  varactor gates sits in series with the switched capacitors, so each bank unit and the varactor
  change the tank by less: the bank's step fell from 38 to 28.5 fF at tt and the band range closed
  in by 70 to 145 MHz at each end. The band edges still clear 5.6 and 6.2 GHz by 78 MHz or more.
  The bands narrowed less than the steps between them, so the overlap grew.
- iq_phase and detune: the drawn halves are not perfect copies (63.91 against 63.86 fF across the
  tanks, and the cross lines' coupling), which leaves up to 0.1 deg where the schematic's identical
  instances left 0.005. The worst mismatch seed fell by 10 to 16%; the project extraction writes each
  device as its fingers, so the kit's width draw lands on one finger, and the seeds draw a
  different set of numbers than on the schematic's lines.
- Pushing: the shift from 1.08 to 1.32 V is largest in band 0, where it fell from 38 to 11 MHz at
  tt. The earlier extraction with the schematic's device lines (`signoff run` of 2026-12-24 on 6
  cores) read 15.7 MHz, so the wiring, not the device lines, makes most of the change. The
  frequency sits above the LC resonance by an offset set by the coupling ratio and the coupling
  lag (design review 4 and R11), both of which move with the tail current and so with the supply;
  the wiring on the stack's inner nodes lengthens that lag. No run separated the two further.

Start-up margin on the drawn block
----------------------------------

The startup row holds 17% margin on the schematic (16.7 ns against 20 ns at slow) and 8% on the
drawn block (18.4 ns). On the schematic six constant-gm units a core line gave 18.7 ns and eight
gave 16.2 ns, about 1.2 ns a unit, so 10% margin on the drawn block would take about one more unit
a core line, some 0.26 mA a core at tt, 0.5 mA on the 18 mA supply, and a larger swing at 125 C
and 1.32 V, where the tank node already reaches 1.74 V (doc/crossings.rst). That estimate was
not run, and the circuit keeps eight units.

Band overlap read positive for a band out of order
--------------------------------------------------

The coverage measurement took the overlap of codes b and b + 1 as the top of b + 1 less the
bottom of b, which assumes that every code lies below the one before. With the 4x bit built from
two units (the bank_bit fault), code 4 holds two units against the three of code 3 and sits a band
step above it, yet each code still meets its neighbour, so the overlap read as a normal positive
figure and only coverage_low failed. Code b + 1 must now lie below code b at both edges. Where it
does, the overlap is read as before, and where it does not, the overlap is the lesser of the two
edge steps, so a code out of order or inside its neighbour reads zero or negative. The figures of
an ordered plan are unchanged (the CI run of commit 374aeb4 with the step as a third bound read
80.5 MHz at fast against 95.0 MHz, and was replaced before it landed). On the bank_bit fault at tt
(`signoff sim signoff/intquadvco.toml coverage --corner tt` on the patched copy, extracted) the
overlap reads -132 MHz. The drawing of that fault keeps the resistor bundle of seven units,
because a narrower bundle moved the substrate ties into the n-well of the bit feeds.

Frequency settles slowly after enable
-------------------------------------

The qvco bench, which starts from noise with en stepped at 0.2 ns, reads 5.872 GHz over 20 to
25 ns at tt (band 4, vtune 0.6 V, extracted), while a sweep run started with en high from the
operating point and kicked reads 5.831 GHz, steady within 0.3 MHz from 7 to 30 ns. An 80 ns run
from enable (noise start) read 5.875, 5.865, 5.857 and 5.846 GHz at 17, 37, 52 and 79 ns, with
vmid still rising from 0.70 V at 20 ns to 0.81 V at 79 ns and the varactor gate of core I from 0.47
to 0.64 V. The vmid line and the varactor gate dividers (1.44 pF coupling capacitors through about
20 kohm) settle over tens of nanoseconds after the bias turns on, so the frequency approaches its
steady value from above, 0.7% high at 25 ns and 0.25% high at 80 ns. Every row but the function
rows reads sweep runs from the operating point, which are the steady state. The function rows
read the noise start, which still clears 5.6 to 6.2 GHz. A PLL must allow for this settling after
enable. No change was made to the circuit.

The varactor dividers and the bank's bit feeds now return to vref, which en never gates (the entry
on the varactor reference below), so they no longer settle after enable. The settling bench reads
the frequency 30 to 33 ns after enable within 0.011% of its value at 97 to 100 ns at tt and 0.008%
at slow (settling_error, clean-clone CI run of commit 3a31671).

Planted faults built side by side
---------------------------------

With three planted faults that redraw qvco, signoff builds their copies side by side, and the
kit's PCell library writes each preprocessed module to TMPDIR under a fixed name and deletes it
after loading. In the clean-clone run of commit 55dd00d two of the three builds died on a file that
the third had deleted, so coupling_swap and bank_bit failed as unbuilt. `make layout` now gives each
build a TMPDIR inside its own build folder.

The `.ci/run` of commit 55dd00d in a clean clone with a copy of shared/ beside it and an empty HOME
took 2465 s (41 minutes) on the 8-core design machine on 2026-12-24, within the aim of 45 minutes:
about 32 minutes for the rows of signoff/intquadvco.toml, of which the model bench took about 3
minutes a corner (9 to 10 minutes of CPU, four runs side by side), 304 s for its three planted
faults, and about 2 minutes for signoff/qvco.toml. All 22 rows were met at every corner, 153 tests
passed, and the run failed on the two fault builds above. After the fix, `signoff run
signoff/intquadvco.toml --only faults` in the same clone built all three copies, and the runs of
coupling_swap and bank_bit_model ended with their rows failed, as planted. That run was stopped by
a 15 minute time-out of its own before bank_bit's coverage runs finished, so bank_bit is shown
caught only by the coverage bench at tt on a patched copy (-132 MHz).

The `.ci/run` of commit cf49c8f, after the fix, in a clean clone with a copy of shared/ beside it
and an empty HOME took 3143 s (52 minutes) on the same machine on 2026-12-24, over the aim of 45
minutes and within CI's two hours: 2250 s for the rows of signoff/intquadvco.toml, 769 s for its
three planted faults, and about 2 minutes for signoff/qvco.toml and the tests. All 22 rows were met
at every corner, with the figures of the README's table from the run of 55dd00d to the digits
printed there; all three copies were built and every fault was caught (coupling_swap after 317 s,
bank_bit_model after 422 s, bank_bit after 768 s); both configurations ended SIGNOFF PASS and the
run ended '154 passed, 0 failed'. The same decks ran 18 to 32% slower than in the run of 374aeb4
(coverage 396 to 414 s a corner against 335 to 355 s, an iq sample 107 s on average against 86 s,
tuning 475 to 513 s against 363 to 387 s, the model bench 434 to 447 s against 324 to 350 s), with
no other work on the machine, so part of the overrun is the machine's speed on the day; scaled by
1.25 the run would take about 42 minutes, an estimate and not a run. The rest is where the time
goes: the model bench simulates 240 ns of the extracted block a corner (eight 10 ns sweeps and
forty 4 ns driven runs) and runs again at all four corners for bank_bit_model, and signoff runs a
fault's bench two corners at a time, so the last 346 s of the faults were bank_bit's coverage at
slow_cold and fast alone on two of the eight cores.

Varactor reference loaded the vtune pin and carried the bias block's noise
---------------------------------------------------------------------------

The varactor gates were biased by 30 kohm to vtune and 60 kohm to vmid, the bias block's
constant-gm and Vgs/R current into 4 kohm, which en clamped to vss. The vtune pin saw about 25
kohm to vmid with en high (-32.8 uA at vtune 0 and +13 uA at 1.2 V, tt), the flicker noise of the
beta multiplier's PMOS diode and mirror reached all four gates at once (82.5 nV/rtHz at 1 MHz on
the mean gate, .noise at tt), and the gates settled with vmid for tens of nanoseconds after enable.

The dividers now return to vref, a reference of its own in the bias block that en never gates. A
replica PMOS (3 um by 4 um) fed from vdd through rppd sits on a small rppd to vss. That foot
voltage is filtered at about 30 kHz (rhigh and a 3.75 pF cap_cmim) onto the gate of a follower of
ten fingers of the replica, which runs at ten times the replica's current from a pull-up of a
tenth of the feed's resistance, so vref repeats the replica's source. The replica runs near the
density where its Vgs moves least over the corners, and vref at vtune 0.6 V lies within 0.675 to
0.701 V at the four corners. The follower's output resistance is about 4 kohm, so the dividers'
current moves vref by about 0.04 V down at vtune 0 and up at 1.2 V. The bank's bit feeds take
vref too, so the off bits stay biased with en low. The stage has no loop and no self-biased
start-up, so it needs neither a stability nor a start-up row.

Each gate has one rppd unit (w = 0.5 um, l = 132 um) to vtune and two in series to vref, so k is
2/3 by units. The unit length sets the trade between pin current and pole, with the least pole
at slow (wcs resistors and capacitors, 125 C) and the largest current at fast (bcs, -40 C, where
vref at vtune 0 is highest). The mean gate's thermal noise S obeys S^2 I = 4kT k(1-k) Delta / (1 +
(fm/f_p)^2), which gives 12.3 nV/rtHz at tt with the figures below, against 12.6 nV/rtHz from
.noise with every source of the IP.

====================================  =====  =====  =========  =====
vtune_port                            tt     slow   slow_cold  fast
====================================  =====  =====  =========  =====
vref at vtune 0 (V)                   0.657  0.626  0.645      0.665
vref at vtune 0.6 V (V)               0.698  0.675  0.686      0.701
vref at vtune 1.2 V (V)               0.736  0.720  0.723      0.735
largest pin current, en high (uA)     12.8   10.9   11.5       14.5
least vtune-to-gate pole (MHz)        1.98   1.62   1.69       2.43
pin Thevenin resistance (kohm)        54.0   61.4   58.7       47.8
pin Thevenin voltage (V)              0.703  0.679  0.690      0.706
supply current, en low (uA)           40.5   31.8   29.0       55.8
mean gate noise at 1 MHz (nV/rtHz)    12.6   14.7   11.2       10.9
vref generator's share (nV/rtHz)      3.2    3.7    2.7        2.8
====================================  =====  =====  =========  =====

The pin's Thevenin model is the same with en low, because vref stays up. These figures come from
the vtune_port bench on a scratch project extraction that joins the new schematic devices to
Magic's capacitance of the unchanged drawing (the new divider's mid nodes carry no wiring
capacitance there). The mean gate bias at vtune 0, a third of vref there, is now 0.209 to 0.222 V
against 0.26 to 0.30 V before, and the tuning stays monotonic. The largest wrong-sign slope of the
tuning bench (bands 0 and 7, same scratch extraction) is -34.0, -41.7, -25.1 and -29.7 MHz/V at tt,
slow, slow_cold and fast, and the largest gain is 343 MHz/V (slow_cold). The lower gate bias at
vtune 1.2 V also lowers the varactor's peak gate voltage at the crossings, to 1.39 V at tt_hot_high
and 1.37 V at ff_hot_high (1.32 V, 125 C, trim 7) from 1.46 and 1.45 V. The other crossings were not
run again. The coverage bench gives a lowest frequency of 5.417, 5.278, 5.290 and 5.537 GHz, a
highest of 6.427, 6.356, 6.379 and 6.449 GHz and a least band overlap of 66, 51, 45 and 74 MHz at
tt, slow, slow_cold and fast, against 79, 57, 59 and 95 MHz before, because the smaller gate span
costs tuning range.

Because vref and the gates no longer move at enable, the frequency read by the qvco bench is now
settled. The settling bench (start from noise with en stepped at 0.2 ns, band 4, vtune 0.6 V)
reads 5.8387 GHz over 30 to 33 ns against 5.8380 GHz over 97 to 100 ns at tt, an error of
0.012%, and 0.008% at slow (5.7073 against 5.7068 GHz). The window of the qvco bench, 20 to 25 ns,
lies within 0.015% of the late value at both corners. Before, the same start read 0.7% high at 25
ns (same scratch extraction as above).

Bias reference flicker noise tunes the VCO
------------------------------------------

Counted whole, the phase noise at 1 MHz is -92.0 dBc/Hz at tt, band 4 and vtune 0.6 V on the
extracted qvco (phase_noise bench), against -105 for phase_noise_total, while the Leeson term alone
reads -113.4. Two frequency noise terms of -95.1 dBc/Hz each carry the total. The mean varactor
gate has 82.5 nV/rtHz at 1 MHz at a gate gain of 303 MHz/V, and the mean core tail has 2.24 nA/rtHz
at 11.1 MHz/mA. A .noise run with a summary per device at 1 MHz puts the same devices first in both:
xref_pmirror, xref_pdiode and xref_1x of the beta multiplier, then xvgs_diode. Their flicker noise
reaches the gates through vmid and the one-third leg of each varactor divider, and the tails
through the mirrors that copy the reference into vbn_i and vbn_q. The tail gain grows towards the
bottom band (19.6 MHz/mA in band 7 at vtune 1.0 V), where the tail term alone is -90.2 dBc/Hz.
The two have a correlation coefficient of 0.92 at 1 MHz, and their frequency effects have
opposite signs, so counted with their correlation they partly cancel (-102.8 dBc/Hz at band 4),
but not below -105 at any point recorded.

The varactor dividers now return to vref (the entry above), which took the gate term to -112.7
dBc/Hz (12.6 nV/rtHz at 259 MHz/V), and each core tail gate is now low-pass filtered (the entry
"Core tail noise filtered at the tail gates" below), which took the tail noise to 0.19 nA/rtHz and
the tail term to -116.7 dBc/Hz. The total at tt, band 4 and vtune 0.6 V is -109.2 dBc/Hz
(`signoff sim signoff/intquadvco.toml phase_noise --corner tt` on the sources of commit 3a31671,
extracted qvco, bias, buffers and inductors schematic). The gate and tail noise are now nearly
uncorrelated (coherence below 1e-5), so the correlated figure equals the power sum.

Vgs/R loop short of phase margin at fast
----------------------------------------

The Vgs/R loop of the bias block (vgs_top through xvgs_sense to follower, and back through the
source follower xvgs_follow) had 65.0 deg of phase margin at tt and 59.1 deg at fast, against the
60 deg of the vgs_loop_margin row (vgs_loop bench, schematic bias). Its dominant pole sits at
follower, which carries only its own wiring and junctions, and the second pole at vgs_top, where
the gate of xvgs_sense (20 um by 0.5 um) hangs on the follower's source, lies about 1.5 times
above the unity-gain frequency of 1.15 GHz at fast.

A cap_cmim of 5 um square (37.5 fF) now sits from follower to en_b. At every analysis en_b is a
static node at vdd, so the cap lowers the dominant pole, and the margin is 79.9, 84.7, 84.3 and 74.0
deg at tt, slow, slow_cold and fast, with the unity-gain frequency at 493, 317, 411 and 728 MHz
(`signoff sim ... vgs_loop`, schematic bias). A cap to vss of the same size slowed the core tail by
1.1 to 1.4 ns after enable, because follower starts from vss and has to charge it. Tied to en_b, the
enable edge lifts follower toward its level instead, and the core tail reaches 90% of its final
current 6.3, 8.1, 7.7 and 5.1 ns after en at tt, slow, slow_cold and fast, against 7.8, 9.9, 9.8 and
6.2 ns before, with no overshoot (bias block alone with its tails held at 0.4 V, scratch transients
with a 100 ps en edge through 1 kohm). When en falls, the cap pushes follower below vss for a moment
until xoff_follower clamps it. With the cap in place the startup bench read 17.4 ns at slow and 11.9
ns at slow_cold, against 18.4 and 14.3 ns in the CI run of commit 55dd00d (`signoff sim ...
startup`, extracted qvco).

The bench opens the loop at the gate of xvgs_sense. A replica with copies of that device's gate
and drain voltages cancels its drain current at follower, and a second replica whose gate is the
test source puts it back, so the figure is the return ratio of the device's forward
transadmittance. The first reading agreed with the closed loop: the transimpedance from a current
into follower to vgs_top peaked by 0.04 dB at tt and 0.44 dB at fast, which a second-order loop
shows at about 65 and 59 deg. Opening the loop at the gate of xvgs_follow instead, with a replica
of that gate as the load, read 54 and 49 deg, because the replica's gate-source capacitance then
sees the whole follower swing where the closed loop bootstraps it. With the cap, the closed-loop
transimpedance shows no peaking at any of the four corners.

Core tail settles past the 8 ns budget at slow
----------------------------------------------

The plan allows 8 ns from enable to settled tail gates. Whole-circuit runs from enable (band 4,
vtune 0.6 V, 100 ps en edge through 1 kohm, 60 ns, extracted qvco with the schematic bias and the
Vgs/R compensation above) put the core I tail at 90% of its final current 6.6 ns after en at tt and
8.4 ns at slow, and at 98% after 7.8 and 11.7 ns, with 1.4% overshoot. The core Q tail follows
within 0.05 ns. The earlier figure of the bias block alone, 98% within 7.5 ns at slow, predates the
core lines' change to 8 constant-gm and 8 Vgs/R units. The budget is therefore met at tt and missed
at slow. No change was made, because the startup row, which includes the bias settling, is the
binding figure there. slow_cold and fast were not run.


Core tail noise filtered at the tail gates
------------------------------------------

The mean core tail carried 2.24 nA/rtHz at 1 MHz, a tail term of -95.2 dBc/Hz at 11.0 MHz/mA (tt,
band 4, vtune 0.6 V, phase_noise bench on the extracted qvco with the bias schematic). The summary
per device put 92% of the noise power in the beta multiplier (xref_pmirror, xref_pdiode, xref_1x,
mostly flicker noise), and the copy, the Vgs/R branch and the core lines together still gave about
0.6 nA/rtHz, against the 0.35 nA/rtHz that a tail term of -112 dBc/Hz allows. Larger devices in the
reference alone could not reach that, because the devices that multiply its current up to the tail
add as much again.

Each core line now ends in a low-pass at the tail gate. The line's diode node (line_i, line_q)
reaches vbn_i and vbn_q through a PMOS channel at zero current (0.15 um by 12 um, gate at vss, about
4 Mohm at tt) into 0.77 pF of cap_cmim and the tail's own gate, a corner near 30 kHz. Every source
in the bias block is then filtered at 1 MHz. What is left is mostly the thermal noise of the two
filter channels (0.13 nA/rtHz each), and the mean tail carries 0.193 nA/rtHz.

A corner that low takes microseconds to settle, so a transmission gate across each filter channel
(NMOS 20 um, PMOS 30 um) bypasses it while the bias starts. At slow_cold the tail gate sits near
0.6 V, where neither half of a gate driven to the rails conducts well (8.7 kohm for 4 um and 8 um),
so the NMOS gates have only a weak pull-up and the rising lines carry them to 1.3 V (slow_cold) to
1.6 V (fast). Even bypassed, the filter capacitance delayed the tail, and with the bypass alone
startup read 19.05 ns at slow against 18.33 ns before. Two changes recover that. A copy of en_b
under half of the filter capacitance steps each tail gate by about 0.3 V at enable, so the line
charges only the rest. The start-up kick now also drags vgs_mirror (xstart_vgs, 0.8 um), which
otherwise settled last, slewing on the follower's 36 uA. A drag of 1 um overshot the tail by 10% at
fast.

The bypass is released by a timer fed with about 0.1 uA mirrored from pgate, 0.75 us after enable
at fast, 1.26 us at tt and 1.8 to 1.9 us at slow and slow_cold. A first timer, an RC delay from en_b
restarted by the kick, released about 20 ns after enable. With the supply ramped over 1 us and en
tied high, as in bias_startup, it released while the lines still rose with the supply, and the
tails then sat 27% low at slow and 24% high at slow_cold for microseconds (scratch runs of the bias
with qvco's tanks held at vdd). A timer that runs on the bias current waits until the bias is up.

At release the bypass gates' charge steps the tail by -1.35%, -0.47%, +0.29% and +1.14% at fast,
tt, slow and slow_cold, and the tail then returns over some microseconds with the filter. In
band 7, at 19.6 MHz/mA, that is at most 0.03% of the frequency. The release comes after 100 ns, so
the frequency 30 ns after enable is not affected. The filter channel also carries the tail gate's
leakage of about 0.4 nA, which lowers the tail at its operating point by up to 1.5%. With the
PMOS bypass in a well at vdd, that well's junction leaked into vbn_i at 125 C and raised the tail
at slow by 2.2% (3.9% at trim 0), so each PMOS bypass has its own well on its line.

================================== ===================== =====================
Figure                             Before                After
================================== ===================== =====================
tail noise at 1 MHz (nA/rtHz)      2.24                  0.193
tail term (dBc/Hz)                 -95.2                 -116.4
pn_total_dbc_hz (dBc/Hz)           -92.4                 -95.8
startup, slow (ns)                 18.33                 17.77
startup, slow_cold (ns)            14.3                  10.91
tail at trim 4, tt / slow (mA)     5.131 / 4.230         5.080 / 4.199
tail at trim 4, slow_cold / fast   3.872 / 6.242         3.860 / 6.148
bias_startup, tt / slow (mA)       5.21 / 4.22           5.21 / 4.22
bias_startup, slow_cold / fast     3.87 / 6.36           3.87 / 6.36
bias_loop (dB)                     -5.25 to -5.47        unchanged
qvco at tt: GHz, Vpp, mA           5.868, 0.581, 18.0    5.863, 0.581, 17.98
buffer_swing, slow_cold (Vpp)      0.494                 0.497
================================== ===================== =====================

The noise, startup, bias_startup, bias_loop and qvco figures come from `signoff sim` of each bench
(extracted qvco, bias schematic). The figures before are from the same benches on the previous
bias, except slow_cold startup and the qvco, bias_startup and buffer figures, which are from the CI run in
the README. bias_loop ran only on the new bias, whose loop devices are those of the old one. The
tail currents and the release steps come from scratch runs of the bias with qvco's tanks held at
vdd. With en low the supply current of that circuit is unchanged (0.14 uA at tt, 1.77 uA at slow).
The NMOS bypass gates peak at 1.58 V at 1.32 V and 125 C (ff).

The total still misses -105 dBc/Hz because of the gate term (-95.9 dBc/Hz), which the quiet
varactor reference addresses. The Leeson and tail terms alone sum to -111.6 dBc/Hz. Band 7 at
vtune 1.0 V, with the largest tail gain, was not rerun.

Sign-off run with the quiet reference and the tail gate filter
--------------------------------------------------------------

The `.ci/run` of commit 3a31671 in a clean clone with a copy of shared/ beside it and an empty
HOME took 4440 s (74 minutes) on the 8-core design machine on 2026-12-25, over the 52 minutes of
the run of cf49c8f and over the aim, within CI's two hours: 3056 s for the rows of
signoff/intquadvco.toml, 1222 s for its three planted faults, and about 3 minutes for
signoff/qvco.toml and the tests. All 26 rows were met at every corner, every fault was caught, both
configurations ended SIGNOFF PASS and the run ended '174 passed, 0 failed'.

The same decks ran 20 to 50% longer than in the run of cf49c8f (coverage 474 to 494 s a corner
against 396 to 414 s, an iq sample about 150 s against 107 s, tuning 663 to 734 s against 475 to
513 s, the model bench 634 to 655 s against 434 to 447 s). Part of it is the circuit: the qvco
deck (8 ns from enable at tt) ran 19.8 s with the present bias against 18.0 s with the bias before
the tail gate filter, and the iq deck at tt 144.6 s against 134.0 s, each pair run alone or side by
side on an idle machine after the CI run, so the filter's added devices cost about 8 to 10% a deck.
The new benches add about 900 s of CPU, 4% of the 23,450 s that the rows took. The rest is the
machine on the day: the qvco_block deck at tt ran 11.5 s alone, against 7.8 s recorded under load
for nearly the same netlist on 2026-12-24, and the deck with the earlier bias ran 22.4 s alone
against 18.0 s for the present one within the same hour, so single timings vary by 20% or more.
Scaled by the per-deck cost alone, the run would take about 59 minutes on the machine of the
cf49c8f run, an estimate and not a run. The wall time follows the CPU time closely (23,450 s of
rows on 8 cores is 2930 s), so a shorter run needs less simulated time, not more parallel work: the
iq bench is 41% of it, and the model bench at four corners is the planted faults' longest path.

The worst of the 16 mismatch seeds rose from 1.29 to 2.76 deg at tt and from 1.79 to 3.39 deg at
slow_cold. The bias block gained devices ahead of qvco in the netlist, so each fixed seed now draws
a different set of numbers for the cores; the new worst seeds were not traced to a device, and the
rise was not separated from that change of draw by a run.

Core Q's tail returned through core I's pin
-------------------------------------------

qvco had one vss label, on core I's guard ring, and each tail's vss track reached the ring through
one via of three cuts. Core Q's tail current then crossed to core I through the ring's Metal1 and
the 0.5 um Metal4 spine with its single-cut stacks. On the drawing of commit 0701f02
scripts/layout_resistance.py reads 14.65 ohm from core I's tail source to that pin and 47.8 ohm
from core Q's (the review's hand count of core Q's strap and vias alone gave 22 to 31 ohm). With
22 ohm added by hand to core Q's return at tt, band 0 and vtune 0, Q's swing fell to 0.69 of I's
and the I/Q error rose to 22 deg. The extraction that every row simulates holds capacitance only,
so no row could see it.

Each half now has a vss pin of its own, on a Metal4 return plate under its tail (layout/README.md).
The vss track of the tail moved to the lower of its two Metal2 tracks, so that the tail columns no
longer cross it, and Via2 and Via3 arrays join it to Metal3 and Metal4 plates of 57.5 by 4.41 um.
The script reads 0.318 ohm for each tail with the typical values of the kit's Magic extraction deck
and 0.615 ohm with its high-end values, against 1 ohm, and `make test` runs it on every build. The
first Via3 array ran into the spine's via stack on the ring's bottom strip and failed V3.a, V3.b and
M4.c1 in the kit's DRC, so the array now starts 0.8 um above the ring.

`signoff run signoff/qvco.toml` then ended SIGNOFF PASS with DRC, LVS and the planted layout fault,
and block_frequency read 5.8874, 5.75629, 5.80338 and 5.99683 GHz at tt, slow, slow_cold and fast on
Magic's extraction, the figures of the drawing before to the digits that the README prints. In the
project extraction only vss, vbn_i, vbn_q and the inner core nodes changed their wiring
capacitance: vbn_i and vbn_q by +4.3 fF, the coupling gates by +0.12 fF and the tail by -0.33 fF.

Current density on the ground returns
-------------------------------------

The kit's electromigration limits are those of the SG13G2 Process Specification, section 2.15
(Maximum Current Densities, 11 years at 105 C). The largest tail current is about 6 mA (trim code
7 at fast). At that current each part of a tail's return carries the following, with the current
shared evenly by the fingers.

=========================================== ======================= ==============================
Part of the return                          Current at 6 mA         Kit limit
=========================================== ======================= ==============================
source contacts, 238                        25 uA a contact         0.3 mA a contact
Metal1 source finger, 0.16 um               0.24 mA next to its via 0.36 mA (0.16 to 0.36 um wide)
Via1, 3 a finger, 51                        0.125 mA a cut          0.4 mA a cut
Metal2 vss track, 1.6 um                    0.24 mA/um              2 mA/um
Via2, 222 under the tail                    27 uA a cut, about      0.4 mA a cut
                                            60 uA beside a finger
Metal3 and Metal4 plates, 4.41 um each      0.68 mA/um with the     2 mA/um
                                            whole tail leaving at
                                            one end of both plates
Via3, 444 under the tail                    14 uA a cut             0.4 mA a cut
=========================================== ======================= ==============================

An inner source finger serves two channels, 0.375 mA, and two thirds of it reaches its Via1
column through the finger's Metal1 from above. The plates are the limit only if the supply is
joined at one end. Joined along the plate, the tail leaves through 28.5 um, 0.21 mA/um.

The same count on the core's inner nets, which were not changed, finds single cuts and thin lines
over the kit's limits at 6 mA. Each tank node reaches its two msw devices through two taps of one
Via3, one Via4 and one TopVia1, so each tap carries about 1.5 mA of DC (0.4 mA for Via3 and Via4,
1.4 mA for TopVia1), and each tap's Metal3 column (0.5 um, 3 mA/um) drops onto its drain track
through one Via2 cut. The msw drain tracks are 0.2 um of Metal2 and carry about 0.75 mA on either
side of their column (0.6 mA for that width). The sp and sn columns drop onto the msw and mcp
tracks through one Via2 cut each, about 0.75 mA a cut, and the tail columns onto the mcp tracks
through one cut each, about 0.6 mA, while the tail columns themselves carry about 1.2 mA in 0.5 um
(2.4 mA/um). The limits are for 105 C, and at slow (125 C) trim code 7 gives about 5 mA. These
counts assume an even share between parallel columns and were not simulated. They were the drawing
of commit 2860e49, and the redraw in the section Wiring redrawn with cut arrays and straps brings
each of them within the limits.

Wiring resistance stops the bottom band at slow
-----------------------------------------------

The extraction that signoff simulates holds no resistance, so the series resistance of qvco's
tracks was estimated from the drawing. klayout.pex solved each path on build/qvco.gds of commit
2860e49 by square counting, with the typical values of the kit's Magic extraction deck (the
values and method of scripts/layout_resistance.py) and the current spread evenly over the contacts
or plates at each end. Both cores give the same figures.

================================================== ================== ==================
Path, each core                                    tp side (ohm)      tn side (ohm)
================================================== ================== ==================
tank port to the msw and mxc drains                12.13              12.83
tank port to the coupling capacitor's top plate    1.11               1.11
tank port to the bank plates, units 0 to 6         1.21 to 1.42       1.78 to 2.00
bank switch to its plate (a on tp, b on tn)        31.75              32.70
coupling capacitor to its varactor's gate contacts 28.13               30.78
msw sources to mcp drains (sp, sn)                 5.01               5.00
mcp and mxc sources to the mtail drains            2.07
tail source to its vss pin                         0.318
================================================== ================== ==================

Most of it sits in single cuts. Each tank node reaches its msw devices through taps of one Via3,
one Via4 and one TopVia1 (20.2 ohm) and then one Via2 onto each drain track. Each bank plate
reaches its switch through a stack of one Via2, one Via3 and one Via4 (27 ohm) and 15 um of 0.7 um
Metal2 track, and each varactor gate through one Via3 and one Via4 and single Via2 drops onto its
gate tracks. Poly and contact resistance and the inductance of the tracks were left out.

These resistances, raised by 34% for 125 C with the metals' temperature coefficient of the SG13G2
Process Specification (3500 ppm/K, applied to the cuts as well), were added to a scratch copy of
build/qvco_extracted.spice: between each tank port and its msw and mxc terminals, from each rail to
every capacitor plate on it, between each bank plate and its switch on both sides, between each
coupling capacitor and its varactor gates, between the msw sources and the mcp drains, between the
mcp and mxc sources and the tail, and in each tail's source. Magic's wiring capacitors stayed on the
nets where the extraction put them. The deck was the band 7, vtune 1.2 V case of benches/startup.sp
at trim code 0, run at slow by hand with ngspice from signoff's run header, on the circuit of commit
2860e49 (the cells of commit 0701f02, before any change of the trim range), and read with the
startup bench's own measurement.

========================================================= ========== ============ ==============
Netlist, slow, band 7, vtune 1.2 V, trim code 0           t90 (ns)   final swing  tank, 31 to
                                                                     (Vpp)        32 ns (mVpp)
========================================================= ========== ============ ==============
project extraction                                        25.38      0.337        606
with the estimated resistance                             no start                0.25
with the estimated resistance at the deck's 27 C values   no start                0.24
tank, source, tail and return resistors only              no start                13
every cut of the estimate counted four times              no start                0.32
========================================================= ========== ============ ==============

This is an estimate on the extracted layout with hand-added resistance, and it says that the drawn
block would not start at slow in band 7 at trim code 0. The last three lines split the cause. With
only the tank, source, tail and return resistors the tank still grew, with an e-folding time of 6.7
ns against 2.4 ns on the extraction alone, so the bank's and the varactor's paths stop it.
Replacing every single cut with a cut array is not enough either (the last line, pex rerun with a
quarter of each cut's resistance), because the bank's Metal2 tracks and the varactor's gate tracks
remain. On the extraction alone the tank's excess negative conductance during the growth is about
0.8 mS (an e-folding time of 2.4 ns with about 0.92 pF across the tank), and each added ohm in a
bank unit costs about 3 uS a unit in band 7, so the start-up margin of the bottom band is smaller
than the wiring that the capacitance-only extraction leaves out. This was the drawing of commit 2860e49; the redraw
below replaced it. Trim codes above 0 and the other corners were not run.

Wiring redrawn with cut arrays and straps
-----------------------------------------

qvco was redrawn along its RF and DC current paths, with the device sizes and the floorplan kept.

- Each tank tap is a Metal3 to TopMetal1 stack of 16 Via3, 16 Via4 and 4 TopVia1 cuts, and each
  TopMetal1 line and capacitor top plate joins its TopMetal2 rail through two TopVia2 cuts.
- Over every msw and mcp PCell stand two sets of the four core columns (tank, own source, other
  source, tail), 0.8 um wide at a 1.5 um pitch, mirrored about the core's centre line, so that a
  drain track carries at most three stripes' current. Every column drops onto every track it
  serves through a Via2 array (two cuts on a 0.26 um track, six on the 1.6 um tail track).
- Each bank switch's drain track leaves to the left and its source track to the right, each on a
  Metal2 strap 3.6 or 2.6 um wide to a stack of 6 by 6 cuts beside the bundle. a rises to a Metal5
  strap onto the bottom plate of ca, b to a TopMetal1 strap 2.9 um wide onto the top plate of cb.
  The switch's stripes have two Via1 cuts each.
- The varactor gate tracks are 0.9 um wide with two Via1 cuts on every finger, and run out to a
  riser beside their coupling capacitor (Via2, Via3 and Via4 arrays, 1.8 by 11.7 um for gp),
  where a Metal5 extension of the capacitor's bottom plate meets them.
- The Metal5 strap from the fixed capacitor's bottom plate to the tn rail is 3.2 um wide.

scripts/wiring_estimate.py now makes the estimate of the section above repeatable. It measures
each path on build/qvco.gds with klayout.pex and the typical values of the kit's Magic extraction
deck, and writes build/qvco_wired.spice, a copy of the project extraction with one resistor per
path, raised by 1.343 for 125 C. `make wiring-estimate` then runs benches/wiring_startup.sp (band
7, vtune 1.2 V, from enable) at slow with trim codes 0 and 4 on both netlists, through
benches/wiring_estimate.toml, which CI does not read. Path resistances, each core, at 27 C:

================================================== ================= =================
Path, each core                                    commit 2860e49    this drawing
================================================== ================= =================
tank port to the msw and mxc drains, tp            12.13             2.85
tank port to the msw and mxc drains, tn            12.83             3.62
tank port to the coupling capacitor's top plate    1.11              0.56
tank port to the bank plates, tp                   1.21 to 1.42      0.66 to 0.87
tank port to the bank plates, tn                   1.78 to 2.00      1.24 to 1.45
tank port to the fixed capacitor, tn               not measured      3.12
bank switch to its plate, a and b                  31.75 and 32.70   2.40 and 2.59
coupling capacitor to its varactor's gates, gp, gn 28.13 and 30.78   1.63 and 1.58
msw sources to mcp drains, sp and sn               5.01 and 5.00     1.92 and 1.98
mcp and mxc sources to the mtail drains            2.07              0.87
tail source to its vss pin                         0.318             0.318
================================================== ================= =================

The tn figures stay higher than tp because the tn TopMetal1 line is about 140 um long against 80
um, at 2 um wide, and the TopMetal1 spacing of 1.64 um to the tp line leaves no room to widen it.
The I and Q figures are equal.

With 6 mA of tail and an even share, the counts against the limits of the SG13G2 Process
Specification, section 2.15, are as follows. They were not simulated.

=============================================== ======================= ======================
Part                                            Current at 6 mA         Kit limit
=============================================== ======================= ======================
msw drain track, 0.26 um, next to a column      0.36 mA                 0.52 mA (2 mA/um)
tank column, 0.8 um Metal3                      0.73 mA, 0.91 mA/um     2 mA/um
tank column drop, 2 Via2 cuts                   0.36 mA a cut           0.4 mA a cut
tank tap, 16 Via3, 16 Via4, 4 TopVia1           46, 46 and 180 uA a cut 0.4, 0.4 and 1.4 mA
source column drop on the msw track, 2 cuts     0.36 mA a cut           0.4 mA a cut
tail column, 0.8 um, 9 a core                   0.67 mA, 0.83 mA/um     2 mA/um
tail column drop on the mcp tracks, 2 cuts      0.18 mA a cut           0.4 mA a cut
=============================================== ======================= ======================

The redraw added wiring capacitance on the core's nets (Magic's extraction against commit
2860e49): 7.9 fF on tp, 9.5 fF on tn, 10.3 and 11.9 fF on sn and sp, 7.4 fF on the tail and 8.4
to 9.1 fF on the varactor gates. A first version with 1.2 um columns and 1.7 um gate tracks added
28 fF on sp and 19 fF on gn and was narrowed for that reason. Start-up at slow, band 7, vtune
1.2 V, trim code 0, each a run of `signoff sim benches/wiring_estimate.toml wiring_startup
--corner slow_trim0` on the drawing of commit 669c790 with the narrowed columns:

=================================================== =================== ==========================
Netlist                                             t90                 tank at 30 to 31 ns (mVpp)
=================================================== =================== ==========================
project extraction, commit 2860e49 (section above)  25.38 ns            605
project extraction, this drawing                    not steady at 32 ns 600
with the estimated resistance, commit 2860e49       no start            0.25
with the estimated resistance, this drawing         no start            6.8
only the tank, source, tail and return resistors    not steady at 32 ns 296
only the bank, varactor and plate resistors         not steady at 32 ns 71
=================================================== =================== ==========================

"Not steady" means the startup bench's measurement refused the last 4 ns (the swing still rose 7.3%
on the extraction alone). The last two lines were run by hand with ngspice from the run folder of
the fourth, with the other group's resistors set to 1 mohm. The redraw brought the estimated
resistance down by 4 to 19 times, and the tank now grows with it (an e-folding time of about 5.8
ns against 2.4 ns without it), but the block still does not reach its swing within 32 ns, so the
aim of the estimate within 10% of the extraction alone is not met. The bank's paths cost more than
the core's. What remains is in the bank's floorplan and the core's capacitance: the switch sits in
the middle of the resistor bundle, 13 to 22 um of Metal2 from its stacks, and the core columns that
lower the resistance add capacitance on sp, sn and the tanks.

`signoff run signoff/qvco.toml -j 2` on commit 669c790 ended SIGNOFF PASS (DRC, LVS, the planted
layout fault), and block_frequency read 5.864, 5.735, 5.782 and 5.972 GHz at tt, slow, slow_cold
and fast on Magic's extraction, 0.4% below the drawing before. Trim code 4, the other corners and
the rows of signoff/intquadvco.toml were not run on this drawing.

Trim code 0 too slow to start at 125 C
--------------------------------------

At trim code 0 each core line held 16 units, and the startup_trim0 bench (the whole circuit from en
with the fixture's seeded tank noise, extracted qvco) read 25.4 ns to 90% of a final buffer swing
of 0.338 Vpp at slow, band 7 and vtune 1.2 V, against the 20 ns and 0.4 V of its rows. Band 0 at
vtune 0 read 11.2 ns and 0.426 Vpp there, and slow_cold read 8.6 ns and 0.433 Vpp. The tail was 3.39
mA at the operating point. The same bench at codes 4 and 7 read 16.1 ns and 0.422 Vpp, and 13.6 ns
and 0.459 Vpp, at slow. The bottom band's loop gain without the coupling is 0.89 at slow (gm bench
at code 4), and the swing is limited by the tail current, so both figures follow the tail.

Each core line now holds 14 constant-gm units beside the same 8 units' worth of Vgs/R current, and
the trim slices are 1.25, 2.5 and 5 units. The added current is constant-gm because that part rises
at 125 C, where start-up is slowest. The slices grew with the fixed part, so code 0 stays near 82%
of code 4 at tt and slow and 87% at slow_cold, and the trim still spans more than three sigma of
the bias spread (next entry). The tail at the operating point, in mA:

==== ===== ===== ========= =====
Code tt    slow  slow_cold fast
==== ===== ===== ========= =====
0    5.73  4.80  3.94      7.01
4    6.90  5.82  4.54      8.42
7    7.76  6.56  4.98      9.46
==== ===== ===== ========= =====

Against 4.14, 3.39, 3.32 and 5.04 mA at code 0 and 5.07, 4.19, 3.85 and 6.14 mA at code 4 before.
With the tail device of 240 um by 0.4 um tried first, the lowest tail voltage at trim 7, band 7 and
slow came within 1 mV of the tail's saturation voltage (headroom bench). The tail is now 320 um by
0.4 um in 64 fingers of 5 um, and the line diode 20 um by 0.4 um in 4 fingers, which keeps the
mirror ratio of 16. The headroom bench at slow then leaves 29 mV at trim 7 and 59 mV at trim 4,
both in band 7, against 35 mV at trim 4 with the old tail of 160 um by 0.5 um.

============================================== ================== ========================
Figure                                         Before             After
============================================== ================== ========================
startup_trim0_t90, slow / slow_cold (ns)       25.4 / 8.6         13.9 / 9.6
startup_trim0_swing, slow / slow_cold (Vpp)    0.338 / 0.433      0.467 / 0.470
start-up at trim 7, slow (ns, Vpp)             13.6, 0.459        10.8, 0.517
startup, slow / slow_cold (ns)                 16.1 / 8.1         11.8 / 9.3
qvco at tt: GHz, Vpp, mA                       5.832, 0.582, 17.8 5.832, 0.610, 22.5
coverage at tt: low, high (GHz), overlap (MHz) 5.414, 6.412, 65   5.435, 6.390, 58
pushing, worst of four corners (MHz)           20 (slow_cold)     34 (fast)
iq_phase, tt (deg)                             0.025              0.112
iq_phase_mismatch, slow_cold (deg)             3.39               2.81
function, slow / slow_cold (Vpp)               0.446 / 0.485      0.508 / 0.495
buffer_swing, slow / slow_cold (Vpp)           0.477 / 0.497      0.517 / 0.500
gm_agreement, tt (%)                           4.1                3.0
block_frequency, tt (GHz)                      5.887              5.889
band_overlap, slow_cold (MHz)                  44                 41
bias_startup, tt / slow (mA)                   5.21 / 4.22        7.25 / 6.05
bias_startup, slow_cold / fast (mA)            3.87 / 6.36        4.71 / 8.90
settling_error, slow (%)                       0.008              0.013
bias_loop, worst (dB)                          -5.2               -4.86 (slow_cold)
phase_noise, phase_noise_total, tt (dBc/Hz)    -113.3, -109.2     -115.4, -110.6
tail margin at 1.08 V, 125 C, band 7 (mV)      35 (trim 4)        59 (trim 4), 29 (trim 7)
============================================== ================== ========================

The startup_trim0 bench runs its two cases from en at 0.2 ns to 26 ns, which leaves a steady
final window of 4 ns after a start at the 20 ns limit, and took 132 s of CPU at slow and 141 s at
slow_cold (user time of `signoff sim` at one corner).

The figures after come from `signoff sim signoff/intquadvco.toml BENCH --corner C` on the sources
of commit eb55b1f, which made this change (extracted qvco, bias, buffers and inductors schematic), and
the start-up at trim 7 from the startup_trim0 deck with trim=7 on a scratch configuration. Those
before come from the CI run in the README, except the trim 0 and trim 7 start-up, which are the same
bench at 32 ns with en stepped at 2 ns on the sources before the change. The supply current rises
by 4.7 mA at tt, within the 30 mA of the specification. The peak device voltages at 1.32 V and
125 C with trim 7 rose with the tail, which reaches 10.2 mA at tt_hot_high (`signoff sim
benches/crossings.toml crossings --corner tt_hot_high` and ff_hot_high): the tank node reaches 1.90 V
to vss as a drain-to-bulk reverse bias, against 1.74 V before, and across oxide or channel the
largest are 1.51 V from varactor gate to well, 1.38 V from bank switch drain to gate, 1.34 V across
mxc and 1.22 V from msw drain to gate, all under 1.6 V. The other crossings were not rerun.

Bias spread grew with the constant-gm share
-------------------------------------------

With 14 constant-gm units a line, the one-sigma spread of the core tail over 16 mismatch seeds
(bias_spread bench, trim 4) rose from 4.4, 3.4 and 4.5% to 5.6, 4.4 and 6.1% at tt, slow and
slow_cold. For code 0 to lie three sigma below code 4 it must stay under 5.7, 5.9 and 4.5% there.
The I and Q tails moved together from seed to seed, so the spread sat in the shared reference, and
there the beta multiplier's pair sets it. Its Vt mismatch, about 6 mV one sigma for devices of 1 um
and 4 um at L = 0.5 um, is divided by IR - Vov/4, about 73 mV at tt, so the constant-gm current
spread by about 8.5%.

The pair and the PMOS mirror above it are now four times wider at four times the current (about
130 uA a leg) with a quarter of the resistance, which halves that spread at the same L and the same
loop speed. The copy onto the slice gate line mirrors one leg, so the line current is unchanged. The
stronger loop held the start-up kick on for longer, and the tails overshot by 35% at fast after
enable, so the kick's sense device is 1.4 um wide. At 2 um the kick ended too early and the tail
took 3 ns longer at slow_cold. The spread is now 3.24, 2.68, 3.89 and 3.41% at tt, slow, slow_cold
and fast (`make bias-spread`), and code 0 lies 5.3, 6.6, 3.5 and 4.9 sigma below code 4. The core
I tail reaches 90% of its final current 4.9, 7.8, 5.2 and 2.5 ns after en with at most 6% overshoot
(bias block alone with its tails at 0.4 V, trim 0, scratch transients), against 3.0, 7.3, 3.9 and
1.7 ns with 2, 0, 26 and 27% overshoot before. The bias_loop row reads -5.04, -5.31, -4.86 and
-5.31 dB and vgs_loop_margin 80.1, 84.9, 85.0 and 74.0 deg at the four corners.

Start-up with the estimated wiring resistance
---------------------------------------------

The wiring estimate was repeated on the merged sources, the wiring redraw with the trim range of
14 constant-gm units a line and the 320 um tail (`make wiring-estimate`, slow, band 7, vtune
1.2 V, extracted qvco, bias, buffers and inductors from the schematic, the resistance raised by
34% for 125 C).

============================= ============== ================== ================== ==============
Trim code                     Netlist        t90 (ns)           final swing (Vpp)  tank (Vpp)
============================= ============== ================== ================== ==============
0                             extraction     14.10              0.466              0.985
0                             with estimate  16.02              0.440              0.880
4                             extraction     11.92              0.502              1.212
4                             with estimate  13.01              0.486              1.090
============================= ============== ================== ================== ==============

The estimated wiring costs 1.9 ns and 6% of swing at trim code 0, and the figures stay inside the
20 ns and 0.4 Vpp of the startup_trim0 rows. The extra tail current of the trim change, not the
redraw alone, gave the margin back. Poly and contact resistance and the inductance of the tracks
are still left out, and slow_cold and band 0 were not run with the estimate.

The wider trim range raised the tail current above the 6 mA at which the current density of the
core's wiring was counted. At trim code 7 the tail reaches 7.8 mA at tt, 9.5 mA at fast and 10.2
mA at 1.32 V and 125 C (crossings, tt_hot_high), so the tank and source column drops, two Via2 cuts
each, carry up to about 0.6 mA a cut against the kit's 0.4 mA, and the 0.26 um msw drain tracks
about 0.6 mA against 0.52 mA. These are counts with an even share, not simulations, and the fix
(more cuts on each drop, wider drain tracks) is not drawn yet.

CI ran 62 to 74 minutes
-----------------------

The clean-clone `.ci/run` took 3710 to 4440 s against 40 minutes, and startup_trim0 and
bias_spread were still to come. In the run of 3a31671 the rows of signoff/intquadvco.toml took
3056 s on 8 cores for 23,450 s of deck time, so the wall time follows the summed CPU time, and the
planted faults took 1222 s, most of it bank_bit's coverage sweeps and the model bench at four
corners. The iq bench (68 runs of three 14 ns transients) was 41% of the rows.

Where the time goes
~~~~~~~~~~~~~~~~~~~

One coverage run (band 7, vtune 1.2 V, 10 ns) was run by hand from signoff's run.sp with
`rusage all`:

====================================  ===============  ===============
Figure                                tt               slow
====================================  ===============  ===============
accepted / rejected steps             8005 / 0         8005 / 0
Newton iterations                     24,072           23,838
analysis CPU time (s)                 24.5             23.4
device load, of that                  63%              62%
factorisation, of that                29%              30%
====================================  ===============  ===============

That is 800 steps a simulated ns against the 500 of the 2 ps maximum. No step is cut by the
truncation error below 2 ps. The 3000 extra steps are restarts: the fixture's trrandom noise
source puts a breakpoint every 10 ps, and after each one ngspice takes a tenth of the step at first
order and doubles it back (0.2, 0.4, 0.8 and 1.6 ps). The run writes 13 vectors, and all but 1 s of
its 25 s is the analysis. KLU in place of the default solver cut the factorisation from 7.3 to 1.8
s but raised the load time as much. Without the noise source the run takes 5023 steps and 37% less
CPU time, but the frequency reads 0.055% low at slow and 0.06% low at tt (5.2739 against 5.2711 GHz
and 5.4143 against 5.4110 GHz) and the swing 0.3% high, because the restarts shorten the mean step
to 1.25 ps. The benches whose figure is a frequency therefore keep the noise.

bias_startup (1.2 us, 50 ps maximum step) takes 85,200 steps at tt and 108,400 at fast. Until the
cores start, every 100 ps noise sample costs five steps (5, 10, 20, 40 and 25 ps), 47,000 steps at
tt. Once they oscillate, the steps fall to 6 to 7 ps on the truncation error, from about 925 ns at
tt and 700 ns at fast to the end. At slow and slow_cold the cores never start within the run (the
tank stays below 1 mV), so there the figure is the tail current of idle cores, before and after the
change below.

What was cut
~~~~~~~~~~~~

- coverage, pushing, tuning, the buffer search and the model bench's transistor runs: 6 ns in
  place of 10, still read over the last 3 ns.
- iq: 11 ns in place of 14, without the tank noise. The kick starts every iq run, and the figure is
  a phase between the cores, on which the restarts act alike. At slow in band 7 the right rotation
  reaches full swing 7 ns after the kick, and 8 ns for some mismatch seeds.
- model bench: driven runs of 2.5 ns in place of 4, read over their last 10 periods in place of 16.
- bias_startup: the tank noise starts at 1 us, when the ramp ends, as a delayed trrandom voltage
  into a voltage-controlled current source, because trrandom ignores its delay on a current source.
  The ramp, en tied high, the 50 ps maximum step and the 1.15 to 1.2 us read are unchanged.
- bank_bit fails bank_monotonic instead of band_overlap.

The lengths are the shortest at which the worst read window, over every run, corner and mismatch
seed that was run, has an envelope spread of at most a tenth of the scripts' 5% refusal. At 6 ns
the worst sweep window spreads 0.50% (slow, band 7, vtune 1.2 V), at 5.5 ns 1.72% and at 5 ns it is
refused. The iq bench at 10 ns spread 3.4% at slow (seed 1, band 7), and at 11 ns 0.43%.

Tried and dropped: a 200 ps maximum step in bias_startup (the cores did not start at tt and the
figure read 1.6% low), a bank characterised per bit rather than per code (model_band_overlap 60.9
against 62.8 MHz at tt, and 50.6 against 52.1 MHz at slow with codes 0, 1, 2, 4 and 7 driven), and
driven runs without the noise source's breakpoints (model_agreement 0.136 against 0.099% at tt).

Figures before and after
~~~~~~~~~~~~~~~~~~~~~~~~

Before is the bench as it was, after the bench as it is, each by `signoff sim` at one corner on the
project's extraction of qvco (bias, buffers and inductors schematic). The sweep figures after were
also read from the 10 ns runs cut at 6 ns, which gives the same numbers because a run's first 6 ns
do not depend on its stop time.
The iq figures after are from runs of 10 ns, which then grew to 11 ns; the rows of the clean-clone
runs in the next entry read every figure after the cuts at every corner.

The worst change over the runs of each sweep bench, read from the 10 ns runs over 3 to 6 ns
against 7 to 10 ns, with the worst envelope spread of a 6 ns window:

=====================================  ========  ========  =========  ========
Sweeps, 10 ns against 6 ns             tt        slow      slow_cold  fast
=====================================  ========  ========  =========  ========
frequency, every run (%)               0.0018    0.0009    0.0016     0.0027
tank amplitude, every run (%)          0.026     0.093     0.028      0.019
envelope spread at 6 ns (%)            0.20      0.50      0.15       0.15
=====================================  ========  ========  =========  ========

The rows, before and after:

=============================  =================  =================  =================  =================
Row                            tt                 slow               slow_cold          fast
=============================  =================  =================  =================  =================
coverage_low (GHz)             5.4143 / 5.4143    5.2739 / 5.2740    5.2883 / 5.2883    5.5347 / 5.5348
coverage_high (GHz)            6.4118 / 6.4118    6.3409 / 6.3409    6.3668 / 6.3668    6.4336 / 6.4336
band_overlap (MHz)             65.17 / 65.08      50.44 / 50.39      44.19 / 44.11      73.19 / 73.08
pushing (MHz)                  10.77 / 10.79      18.31 / 18.34      19.65 / 19.67      16.34 / 16.28
tuning_monotonic (MHz/V)       -33.71 / -33.70    -41.43 / -41.36    -25.05 / -25.02    -29.43 / -29.41
buffer_swing (Vpp)             0.5842 / 0.5845    0.4773 / 0.4777    0.4966 / 0.4968    0.6821 / 0.6823
iq_phase (deg)                 0.025 / 0.024      0.046 / 0.042      0.069 / 0.065      0.098 / 0.101
iq_phase_mismatch (deg)        2.76 / 2.761       3.324 / 3.322      3.39 / 3.386       2.32 / 2.316
model_agreement (%)            0.0990 / 0.1006    0.0347 / 0.0355    0.0740 / 0.0733    0.1122 / 0.1139
model_band_overlap (MHz)       62.83 / 62.82      52.06 / 52.04      44.91 / 44.89      69.45 / 69.41
bias_startup (mA)              5.2076 / 5.2075    4.2236 / 4.2236    3.8669 / 3.8669    6.3556 / 6.3559
=============================  =================  =================  =================  =================

The buffer search chose the same band code at every corner and a vtune within 0.3 mV. The 16
mismatch seeds at slow moved by at most 0.011 deg each. The mismatch figures before at tt,
slow_cold and fast are those of the CI run of 3a31671, which was not rerun there, and bias_startup
before is the same deck run by hand with its steps counted.

Planted faults
~~~~~~~~~~~~~~

Each was run by hand on a scratch copy: the patch applied, `make extracted`, then `signoff sim` of
the row's bench at the four corners. The unpatched figures are the after column above.

==============  ==================  =====================================  =================
Fault           Row                 Patched, tt / slow / slow_cold / fast  CPU, four corners
==============  ==================  =====================================  =================
bank_bit        bank_monotonic      -27.7 / -31.4 / -31.5 / -24.0 fF       19 s
bank_bit_model  model_band_overlap  -129.7 / -142.7 / -146.4 / -113.8 MHz  1675 s
coupling_swap   iq_phase            90.01 / 90.00 / 90.00 / 90.03 deg      213 s
==============  ==================  =====================================  =================

The patched bank still fails band_overlap as well (-132 MHz at tt, entry above), but the coverage
sweeps it needed took about 2200 s of CPU time for the four corners. Under coupling_swap the cores
lock near 180 degrees, and the iq runs read that phase in a steady window.

CPU time
~~~~~~~~

The CPU time is the user and system time of `signoff sim` and its ngspice processes for one bench
at the four corners, one corner at a time, with at most two such processes side by side. The
machine was shared with other work throughout, and in the last hour with a whole sign-off run, so
single timings vary by 20% or more; the tuning bench after ran under that load and reads only 18%
less. The accepted time steps that the runs write do not depend on the load, and give the ratio
used for the estimate below.

========================  ==============  =============  =====================
Bench, four corners       CPU before (s)  CPU after (s)  Steps, after / before
========================  ==============  =============  =====================
iq, nominal and 16 seeds  about 9600      4289           0.493
model                     2873            1773           0.626
tuning                    1912            1565           0.600
coverage                  2055            1062           0.600
pushing                   831             454            0.600
bias_startup              1180            489            0.507
buffer                    264             203            0.600
========================  ==============  =============  =====================

The iq bench before was timed at slow alone (2403 s for the nominal run and 16 seeds) and is four
times that. bias_startup counts rejected steps too, because they cost as much.

Estimate
~~~~~~~~

Scaled bench by bench by the step ratio, the 23,450 s of deck time of the CI run of 3a31671 becomes
13,860 s, and the benches that were not changed (settling, startup, qvco and the rest, 2314 s)
stay. With about 800 s for startup_trim0 and bias_spread, that is 14,660 s, and at the measured
3056 s of wall time for 23,450 s the rows would take about 1910 s, or 1810 s without the new
benches. The longest single deck is a tuning corner, about 420 s. The faults need about 1210 s of
CPU time against 4450 s. bank_bit and coupling_swap end within two minutes, and bank_bit_model,
which runs the model bench two corners at a time with four ngspice processes each, takes two rounds
of about 120 to 200 s, so 4.5 to 7 minutes with the build. With about 160 s for
signoff/qvco.toml, the tests and the set-up, the whole `.ci/run` comes to about 39 to 42 minutes.
This is an estimate from single-bench runs. No `.ci/run` or whole `signoff run` of these benches
has been run. The clean-clone runs that came after are in the next entry.

Sign-off run of the trim range and the wiring redraw
----------------------------------------------------

The `.ci/run` of commit 99a7757 (the trim range, the wiring redraw, the ground returns and the
shorter sweeps, iq runs of 10 ns) in a clean clone with a copy of shared/ beside it and an empty
HOME took 2709 s (45 minutes) on the 8-core design machine on 2026-12-25, and ended '205 passed, 0
failed' with both configurations at SIGNOFF PASS. The rows of signoff/intquadvco.toml took 2178 s,
its three planted faults 393 s (coupling_swap about 95 s, bank_bit 6 s and bank_bit_model about
200 s, each fault's corners side by side and the faults in turn), and signoff/qvco.toml 105 s. Two
further ngspice processes of unrelated bench runs shared the machine for most of it, so the figure
is an upper bound for an idle machine, not a measurement of one. Against the 4440 s of commit
3a31671 the rows took 71% of the time and the faults 32%.

The run summed 16,490 s of deck time over the rows: iq 5777 s, model 1851 s, tuning 1685 s, coverage
1496 s, bias_startup 1444 s, pushing 1291 s, startup 933 s, settling 587 s and startup_trim0 399
s. signoff queues the benches in the order of the rows, the locked rows first, so tuning and
settling started after 1550 s and 1850 s and the last 130 s ran on two to four cores. The project
rows are now ordered with settling, tuning and the trim code 0 start-up first, and `make signoff`
runs the two configurations side by side. The iq runs then grew to 11 ns. A second clean-clone run
of commit 00e931e with these changes ended '205 passed, 0 failed' in 2789 s (46 minutes), both
configurations at SIGNOFF PASS: 2503 s for the rows, with signoff/qvco.toml beside them, and 240 s
for the faults. The same two outside ngspice processes ran beside it, and the iq runs were 10%
longer, so the reordering's gain was not separated from those by a run.

The run time was then still over the 40 minutes aimed at (signoff/pending listed it as review_P7 until the next entry). The rows alone are
about 2100 s of an idle machine's 8 cores, and the iq bench (68 runs of three transients) is more
than a third of them, so the next cut must come from the iq runs or from the whole circuit's cost
per simulated ns rather than from scheduling.

CI over 40 minutes on an idle machine
-------------------------------------

The clean-clone `.ci/run` of commit f3f8a5d (the design of 00e931e, documents only after it) ran
on an idle 8-core machine on 2026-12-25 and ended '205 passed, 0 failed', both configurations at
SIGNOFF PASS, in 2437 s: 57 s of set-up and script tests, 2033 s for the rows of
signoff/intquadvco.toml with signoff/qvco.toml beside them, and 344 s for the planted faults. That
is 37 s over the 40 minutes. The faults run side by side, two corners at a time each, and their
time is that of bank_bit_model, whose model bench took 165 s a pair of corners. The rows kept the
8 cores busy, 8 to 20 ngspice processes at a time, until the last 100 s, when the tuning and
detune runs that start last ran on six to one core.

Cause: the sweep runs carried the tank noise of the start-up runs. Each 10 ps noise sample is a
breakpoint, after which ngspice restarts at first order with a tenth of the step, so a 6 ns sweep
took about 4800 steps where its 2 ps maximum asks 3000, and the first-order steps damp the tank.
A sweep starts from its kick, so the noise decides nothing there.

One coverage run file of signoff's slow corner (bands 0 and 7, vtune 0 and 1.2 V, 6 ns, four
runs), run by hand with one ngspice process each on an otherwise idle machine, against the same
four runs at a 0.5 ps maximum step without noise:

=================================  ====================  ===========  ===========  ===========
Sweep runs                         frequency against     swing, band  CPU time,    CPU time
                                   0.5 ps, four runs     0, vtune 0   four runs    against now
=================================  ====================  ===========  ===========  ===========
2 ps, noise every 10 ps (before)   -0.080 to -0.107%     0.8415 V     124 s        1
2 ps, noise every 40 ps            -0.123 to -0.174%     0.8429 V     82 s         0.66
2 ps, no noise                     -0.138 to -0.196%     0.8435 V     78 s         0.63
1.6 ps, no noise                   -0.122%, one run      0.8438 V     80 s         0.65
1.5 ps, no noise (now)             -0.074 to -0.106%     0.8438 V     82 s         0.66
1 ps, no noise                     -0.028 to -0.040%     0.8438 V     146 s        1.18
0.5 ps, no noise (reference)       0                     0.8437 V     not timed
=================================  ====================  ===========  ===========  ===========

Three of the four 1.6 ps runs wrote their last sample twice, which the scripts refuse as time
that does not increase. None of the 107 waveforms of the 1.5 ps checks below did.

Fix: sweep runs (sweep=1 in benches/fixture.spice) carry no noise source breakpoints and run at a
1.5 ps maximum step (sweep_step in the fixture, read by the command benches through
benches/ngspice.tcl): the frequency as close to the reference as before, the swing closer, a third
less CPU time. This covers coverage, tuning, pushing, the buffer search, the model bench's sweeps
and driven runs, the phase noise bench's kicked runs and headroom. The iq runs keep their 2 ps
without noise, the start-up runs (qvco, startup, startup_trim0, settling, detune, bias_startup)
keep their noise, which starts them. The crossings deck, which CI does not run, keeps its 2 ps
sweeps, now without the noise too; doc/crossings.rst was recorded before the change. The rows at
one corner each, before (the run of f3f8a5d) and
after (`signoff sim` of each bench on the change, the project's extraction of qvco):

=============================  ==========  ==================  ==================
Row                            corner      before              after
=============================  ==========  ==================  ==================
coverage_low (GHz)             slow        5.28483             5.28516
coverage_high (GHz)            slow        6.33441             6.33446
band_overlap (MHz)             slow        48.075              48.048
tuning_monotonic (MHz/V)       slow_cold   -24.853             -24.807
pushing (MHz)                  fast        33.838              34.208
buffer_swing (Vpp)             tt          0.61144             0.61168
model_agreement (%)            tt          0.10245             0.10237
model_band_overlap (MHz)       tt          54.009              53.957
phase_noise_total (dBc/Hz)     tt          -110.796            -110.758
=============================  ==========  ==================  ==================

The model bench at tt took 181 s against 206 s for the deck before, the two run side by side:
its driven runs are short and its bias and small-signal decks did not change.

Tried and dropped: the iq runs at a 4 ps maximum step. At slow they took 3650 steps against 5520,
but their CPU time summed over the 68 runs of the bench was not lower (5143 s against 4731 s of
the CI run, both under full load), and the phase error of single runs moved by up to 0.076 deg
(median 0.012 deg) against the 2 ps runs.

The script tests now run beside the layout, its extraction and the sign-off runs (`make test`
calls a second make with three jobs, each target's output printed whole), which takes their 37 s
off the set-up.

The clean-clone `.ci/run` of commit 2e9e981, with the sweeps and the tests changed as above, in a
clean clone with a copy of shared/ beside it and an empty HOME, on the otherwise idle 8-core
machine on 2026-12-25, ended '205 passed, 0 failed' with both configurations at SIGNOFF PASS in
2320 s (38.7 minutes): 15 s of set-up before the sign-off runs began (the script tests, 57 s, ran
beside them), 2037 s for the rows of signoff/intquadvco.toml with signoff/qvco.toml beside them
(249 s for its rows), and 268 s for the planted faults against 344 s. Every row was met at every
corner, and the figures that moved against the run of f3f8a5d are those of the sweeps, by the
amounts of the table above (README).

The rows took as long as before although their sweeps took a third less CPU time, because the
machine ran slower in this run: the iq and startup decks, which did not change, took 24 and 27%
longer each than in the run of f3f8a5d with the same number of processes beside them (iq 5857 s
against 4738 s summed over its 68 runs). The wall time of one run on this machine is therefore
known to about a fifth, and 2320 s is 80 s inside the 40 minutes, not more. The figures in the
README are those of this run.

The clean-clone `.ci/run` of commit 5e8e291, which only drops the noise overrides of iq.sp and the
model fragments that the fixture's sweep rule made redundant, ran the same way on 2026-12-25 and
ended '205 passed, 0 failed', both configurations at SIGNOFF PASS, in 2425 s: 2098 s for the rows,
315 s for the faults. All 153 figures of the rows equal those of the run of 2e9e981 to the digits
signoff writes, so the two runs did the same work, and their wall times, 2320 and 2425 s, differ
by the machine alone. The 40 minutes are therefore met in one of the two runs and missed by 25 s
in the other; review_P7 stands in signoff/pending again with both figures.

The clean-clone `.ci/run` of commit 709165a, which changes documents and one comment of the bias
cell alone, ran the same way on 2026-12-25 (environment reduced to PATH, the kit and flow variables, CI
and an empty HOME) with the machine otherwise idle and ended '205 passed, 0 failed', both
configurations at SIGNOFF PASS, in 4049 s: 3511 s for the rows and 507 s for the faults. The whole
`.ci/run` took 30,331 s of user and 223 s of system CPU time (GNU time over all its processes, the
layout and tests included). Every figure of the README's table equals this run's to the digits
shown, so the work was that of the runs of 2e9e981 and 5e8e291, and the rows took 1.7 times as long,
on an 8-core machine of the same kind. Nothing in the reduced environment is known to change run time,
so the difference is taken to be the machine's, not shown to be. The 40 minutes were missed.
