Design review
=============

Before design work the plan was read against the requirements alone, and concrete cases were worked
through it by hand, with no simulation. A second reading of the plan added cases S1 to S3. Each finding below has its fix and the test or run that covers it. Where that run is not
built yet, or the fix is still open, signoff/pending lists it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Band code 7 at tt: the bank switch has its drain and source held at vdd, so Vgs is 0, no code
       changes the frequency, and coverage_low and band_overlap fail.
     - serious
     - Switch drain and source return through 80 kohm or more to a per-bit node. The bit pulls that
       node to vss through a small NMOS, otherwise a high-ohmic divider holds it near 0.6 V.
     - coverage bench at every corner (band_overlap row); bank bench, capacitance per code must rise
       monotonically (project row bank_monotonic)
   * - 2
     - slow_cold, band 7, vtune 0 with a loop gain of 0.9: seeded noise rings the dead tank at about
       0.2 mV, and zero crossings read 1.04 f0 as a frequency.
     - serious
     - Every measurement refuses a window whose differential amplitude is under a floor (0.2 V at the
       tank) or whose envelope is not steady. coverage and pushing also print their least tank
       amplitude.
     - tests/test_vcomeasure.py, noise through a 6 GHz resonator at 1 mV must fail
   * - 3
     - Both rotations have the same small-signal gain, so a seed or corner can lock the wrong way,
       with about 180 degrees of error and the quadrature offset of the wrong sign.
     - serious
     - An rppd at each coupling gate lags the coupling signal, which favours Q lagging I. See S1 for
       the size of the lag.
     - iq bench, a start kicked into the wrong rotation at bands 0, 4 and 7 must recover, at every
       corner and mismatch sample
   * - 4
     - The cores run m/(2Q) off the LC resonance. At fast, band 7, vtune 0 the LC resonance is 5.54 GHz
       but the oscillation is 5.66 to 5.71 GHz, so coverage_low fails. A model built from LC tables
       alone misses model_agreement.
     - serious
     - The band plan is set on the oscillation frequency of the coupled pair, and the model applies
       m/(2Q) from block tables.
     - coverage bench measures the coupled pair at every corner; model_agreement (the model is not
       built yet, pending)
   * - 5
     - Phase error grows as Q(df/f)/m^2. With m of 0.3 and Q of 7, 0.1% of core mismatch gives 4.5 to
       6.5 degrees, over the limit before the worst of 16 seeds.
     - serious
     - m of 0.4 or more, and tank capacitors sized for at most 0.05% one-sigma core mismatch.
     - iq_phase_mismatch (16 seeds); detune bench, one tank detuned by 2 fF, degrees per 0.1%
       printed as the stretch row detune_sensitivity
   * - 6
     - tt or ff at 125 C, 1.32 V, band 0, trim 7: the off bank switch sees 1.7 to 1.8 V on its drain
       with its gate at 0 V.
     - serious
     - Off-state drain and source sit near 0.6 V. The crossing is added to the run-once list with
       peak Vds and Vgd printed.
     - crossing run at 125 C, 1.32 V, trim 7 (next step, pending)
   * - 7
     - A loop gain of 2.5 at slow_cold with 2.5 mA at a fixed gm/Id needs 150 to 320 um per side,
       0.23 to 0.48 pF, against 0.20 pF allowed.
     - serious
     - Partly accepted. The constant-gm bias holds gm rather than current, so sizes come from
       typical. The fixed capacitance budget is 0.25 pF from first-cut sizes, and tank loss is
       4.8 mS with every bias resistor.
     - capacitance breakdown in doc/design_notes.rst; gm_agreement row; startup row at slow_cold
   * - 8
     - A 10 us ramp with the cores oscillating over its last third takes about 32 minutes a run at
       fast.
     - serious
     - The ramp takes 1 us and the run stops 200 ns later.
     - bias_startup bench; CI wall time recorded in doc/design_notes.rst
   * - 9
     - Extracted netlists are flat and renumbered, so an @m...[gm] probe fails once the core is drawn.
     - minor
     - The gm prediction uses operating-point runs with a small differential step across the tank
       and names no device.
     - gm bench (gm_agreement), to be rerun on the extracted block
   * - 10
     - Band 0 with sixteen 20 kohm resistors on nodes carrying most of the swing loads the tank by
       115 to 200 uS.
     - minor
     - Bank resistors of 80 kohm or more, and every bias resistor is counted in the tank loss.
     - gm bench, impedance sweep of the loaded tank
   * - 11
     - Taking core Q's coupling from i_tp and i_tn removes the ring's inversion, so the cores lock
       near 0 or 180 degrees, not 90.
     - minor
     - Fault text corrected. iq_phase still fails.
     - planted coupling fault (not built yet, pending)
   * - S1
     - A hard-limiter model gives a restoring term for the wrong rotation proportional to
       m(m - sin(lag)), so it decays only where sin(lag) exceeds m. With m of 0.4 and a lag of
       23 degrees at band 7, a wrong start would persist with I and Q reversed.
     - serious
     - The lag is sized with the stack's own delay counted. Measured on one core, m is 0.44 to 0.63
       and the total lag 46 to 77 degrees, so sin(lag) exceeds m by at least 0.15 at every band and
       corner run.
     - iq bench (iq_phase), a start driven into the wrong rotation at bands 0, 4 and 7 must recover,
       every corner
   * - S2
     - With one leaf a core, I and Q are two instances of the same netlist, so an extracted run
       can't see layout asymmetry between the tanks. 2 fF more on one 0.8 pF tank is about 3 degrees.
     - serious
     - qvco holds both cores, varactors, band banks and the cross wiring, with the tank nodes as
       ports and the inductors one level up. It is drawn and extracted as one cell.
     - hierarchy in cells/; layout and extracted iq rows (not built yet, pending)
   * - S3
     - The mismatch seeds run only at tt, where the coupling swing is largest. A seed with 4.0
       degrees at tt can give about 6 degrees at slow_cold.
     - serious
     - The fixed seeds are to run at slow, slow_cold and fast as well.
     - not run yet: a 16-seed run of the iq bench at three more corners costs about seven CPU
       hours, more than CI holds; listed in signoff/pending (iq_mismatch_corners)

Second round
------------

The first circuit met every locked row on the schematic. Its review ran the circuit at points that
the benches did not cover and read the plan for the drawn block and the model. R1 to R14 below are
its findings with the fix made here and the run that covers each. Figures name their run and say
whether they come from the schematic or the extracted block.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - slow, band 7, vtune 1.2 V: 90% of the final swing 22.7 ns after enable against 20 ns, while
       the startup bench ran band 4 only (15.1 ns) and passed.
     - serious
     - Each core line holds 8 constant-gm units and 8 units' worth of Vgs/R current (tail 4.22 mA
       at slow against 3.42 mA). Band 7 at vtune 1.2 V now takes 16.2 ns at slow and 13.4 ns at
       slow_cold on the schematic (design notes, bottom band too slow to start).
     - startup bench: bands 0 and 7 at both vtune ends, worst t90 printed, at slow and slow_cold
       (startup row); 18.4 ns at slow and 14.3 ns at slow_cold on the extracted block
   * - R2
     - tt, band 0: 6.5095 GHz at vtune 0 and 6.5159 GHz at 0.1 V before falling; a PLL near vtune 0
       sees its loop sign flip.
     - serious
     - The varactor gate sits at two thirds of vtune plus one third of vmid (58 and 116 kohm of
       rppd), clear of inversion at vtune 0 (design notes, tuning curve folded).
     - project bench tuning and project row tuning_monotonic (largest wrong-sign slope at most 0,
       every corner); least and largest gain in the README
   * - R3
     - The extracted block, with every finger its own device in Magic's netlist, would run the
       sign-off past CI's two hours.
     - serious
     - qvco is simulated from the project's extraction (scripts/qvco_extracted.tcl: the
       schematic's devices, flattened with signoff's net names, with every capacitor of Magic's
       netlist). Sweeps start kicked from the operating point without the tank noise, at a 1.5 ps
       maximum step, and run 6 ns; the iq bench runs three kicked runs of 11 ns at 2 ps.
     - block_frequency in signoff/qvco.toml (Magic's netlist) and in signoff/intquadvco.toml (the
       project's), equal to six figures at all four corners (layout/README.md); .ci/run took 2072 s
       in a clean clone (design notes, sign-off run time)
   * - R4
     - The mismatch seeds ran only at tt (second review S3).
     - serious
     - iq_phase_mismatch draws its 16 seeds at all four corners.
     - iq_phase_mismatch row: worst 1.79 deg at slow_cold on the extracted block (1.99 deg on the
       schematic)
   * - R5
     - The function row read 0.425 Vpp at slow against 0.4 V, 6% margin before layout.
     - minor
     - The tail repair of R1 raised the slow tail to 4.22 mA. On the extracted block the function
       row reads 0.445 Vpp at slow (11% margin) and the startup row 18.4 ns (8%, against 17% on the
       schematic); the design notes give the cause and the cost of more.
     - function row on the extracted block
   * - R6
     - With en low the IP drew 45 uA, mostly the band bank's dividers.
     - minor
     - The bit bias is an inverter supplied from vmid, which en clamps to vss. 0.23 uA at tt and
       2.9 uA at slow (6 ns transients, schematic); the vtune pin still feeds 27 uA into the clamp.
     - README figure, design notes (power-down current)
   * - R7
     - The varactor gate sees 1.55 V (ff, 125 C, 1.32 V, vtune 1.2 V).
     - minor
     - The divider of R2 lowers the top of the gate bias. The peak is 1.46 V on the drawn block
       (tt, 125 C, 1.32 V, trim 7), 1.54 V on the schematic before drawing (ff, trim 7).
     - crossings table (doc/crossings.rst)
   * - R8
     - Once qvco is simulated from its layout, a patch to cells/qvco.spice only changes the LVS
       reference, so the faults pass unseen.
     - serious
     - coupling_swap patches layout/qvco.py as well as cells/qvco.spice and rebuilds with
       ``make extracted``. The bank fault comes with the model.
     - [[fault]] coupling_swap in signoff/intquadvco.toml (fails iq_phase); fault_bank_bit pending
   * - R9
     - Benches that include qvco's children would break or stay on the schematic.
     - serious
     - No bench includes core, varactor, band_bank or oscillator. gm, bank and phase_noise drive
       qvco at its ports, and the buffer bench lists qvco, bias, buffer and tank_inductor. Only the
       run-once crossings (benches/crossings.toml) list the schematic levels, on purpose.
     - every bench of signoff/intquadvco.toml on the drawn block
   * - R10
     - A lift added to vtune would take the varactor gate to 1.65 to 1.75 V.
     - serious
     - No lift: the divider to vmid raises the bottom and lowers the top of the gate bias.
     - tuning row; crossings table
   * - R11
     - The model's quadrature offset leaves out the coupling lag.
     - serious
     - The model bench drives both tanks of the extracted block in quadrature, in both rotations,
       and takes the coupling transadmittance with its lag from the difference. The model solves
       the phase balance of the coupled tanks with it. Its estimate without the lag, m/(2Q), reads
       2.3 to 4.6% high, most at slow, where the lag reaches 74 deg.
     - model_agreement at every corner and band code (model bench, which also prints
       nolag_error_pct and largest_lag_deg)
   * - R12
     - The pair into core Q crosses once more than the pair into core I.
     - minor
     - Every pin crosses all four cross lines and the swap lies only in where the vias sit, so the
       straight pair has the same crossovers; a floating dummy line lies outside each end line.
     - iq rows on the extracted block (at most 0.097 deg without mismatch); tank wiring of 63.91 fF
       across I against 63.86 fF across Q in Magic's netlist (layout/README.md)
   * - R13
     - Steps of 0.2 V can step over a fold.
     - minor
     - The tuning bench steps 0.1 V below 0.4 V.
     - tuning bench
   * - R14
     - An 8 ns sweep could be read before the extracted bottom band settles.
     - minor
     - The sweeps read the last 3 ns of each run, and the scripts refuse an unsteady window. At
       6 ns the bottom band at slow spreads 0.5% in that window against the 5% refusal (design
       notes, sign-off run time).
     - coverage and tuning at slow on the extracted block

Third round
-----------

The drawn core, the model and the datasheet had met every locked row in a clean-clone CI run. The
third review ran the circuit where no bench looked (trim code 0, the vtune pin's current, .noise at
the varactor gates, tuning at 0.05 V steps, a 2 fF tank detune, en toggled on the drawn core),
checked the layout by hand and read the whole design. T1 to T10 are its findings. P1 to P8 come from
a reading of the revised plan. Each pending item keeps its planned fix until the work that closes
it lands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - tt, en high: the vtune pin draws -32.8 uA at vtune 0, -10.0 uA at 0.6 V and +13.0 uA at
       1.2 V, about 25 kohm to vmid, and sees 22.8 kohm to vss with en low. A charge pump must
       supply that current in lock, which gives a static phase offset and spurs.
     - serious
     - The varactor divider is rescaled on its noise and current trade-off (P3): at most 15 uA in
       magnitude at every corner with en high, and a vtune-to-gate pole at 1.5 MHz or more. The
       datasheet gives the pin's DC model.
     - project rows vtune_port_current and vtune_port_pole (vtune_port bench), every corner
   * - T2
     - tt, band 4, vtune 0.6 V: the mean varactor gate carries 82.5 nV/rtHz at 1 MHz from the
       bias reference's PMOS devices through vmid. With 160 to 340 MHz/V of gate gain that is
       -94 to -101 dBc/Hz, against -113.3 dBc/Hz for the tank alone.
     - serious
     - The divider's reference leg is a quiet, filtered node of its own (vref), whose share at the
       mean gate is at most 5 nV/rtHz. Counted whole, the same reference noise also reached the
       core tails (a tail term of -95 dBc/Hz), so each tail gate is now low-pass filtered, with a
       bypass while the bias starts (design notes, Core tail noise filtered at the tail gates).
     - project row phase_noise_total (phase_noise bench), the Leeson, gate and tail terms summed,
       at most -105 dBc/Hz at tt
   * - T3
     - slow, band 7, vtune 1.2 V, trim code 0 (3.42 mA): 27.4 ns to 90% of a final buffer swing
       of only 0.339 Vpp. The bias spread of 8.1% one sigma is worth about 1.9 ns of start-up,
       against 1.6 ns of margin at code 4.
     - serious
     - Each core line now holds 14 constant-gm units beside 8 units' worth of Vgs/R current, with
       trim slices of 1.25, 2.5 and 5 units, so code 0 gives 4.80 mA at slow and stays near 82% of
       code 4. The tail is 320 um by 0.4 um to stay in saturation at trim 7. Code 0 now starts in
       13.9 ns with 0.467 Vpp at slow and in 9.6 ns with 0.470 Vpp at slow_cold, and code 7 in 10.8
       ns at slow (design notes, Trim code 0 too slow to start at 125 C).
     - project rows startup_trim0_t90 and startup_trim0_swing (startup_trim0 bench, two cases of
       26 ns from enable), slow and slow_cold; run with `signoff sim`, not yet in a CI run
   * - T4
     - One vss label, on core I's ring. Core Q's tail returns through a 0.5 um Metal4 strap and
       single-cut via stacks, 22 to 31 ohm, which at tt, band 0, gives a Q swing 0.69 of I's and
       22 to 28 deg of I/Q error. The capacitance-only extraction cannot see it.
     - serious
     - Each half has a vss pin of its own on Metal3 and Metal4 return plates under its tail, fed
       from the tail's vss track through Via2 and Via3 arrays: 0.318 ohm from each tail's source
       contacts to its pin with the typical values of the kit's Magic deck, 0.615 ohm with its
       high-end values. At 6 mA of tail no cut of the return carries more than 0.125 mA (design
       notes, Core Q's tail returned through core I's pin, and Current density on the ground
       returns).
     - `make layout-resistance` in `make test` (scripts/layout_resistance.py on build/qvco.gds, at
       most 1 ohm); tests/test_layout_resistance.py draws a strap on a cut array that passes, a
       single cut that fails at its hand count, a pin on another net and missing labels
   * - T5
     - tt, en re-enabled: the frequency is 20 MHz high 30 ns later and still falls by 0.5 MHz/ns
       with vmid, while the function rows read 20 to 25 ns after enable.
     - minor
     - The varactor reference stays biased with en low (P4), so the gates need not settle at
       enable.
     - project row settling_error (settling bench): the frequency 30 ns after en within 0.1% of
       its value at 100 ns, tt and slow
   * - T6
     - xvgs_sense and xvgs_follow form a feedback loop with gain, and only the beta multiplier had
       a stability row.
     - serious
     - The vgs_loop bench opens the loop at the gate of xvgs_sense at the true operating point. It
       read 59.1 deg of phase margin at fast, so a 37.5 fF cap_cmim from follower to en_b now sets
       the dominant pole (design notes, Vgs/R loop short of phase margin at fast).
     - project rows vgs_loop_margin (at least 60 deg) and vgs_loop_wrap_gain (at most -10 dB),
       every corner
   * - T7
     - The documents said that the frequency falls monotonically in every band, but only bands 0
       and 7 ran on transistors, and that the tails settle within about 8 ns, a figure from the
       bias before the change to 8 constant-gm and 8 Vgs/R units.
     - minor
     - The datasheet names the bands shown on transistors and those shown by the model, prints
       the model against the tuning bench at bands 0 and 7, and gives the tail settling of the
       present bias with its run.
     - datasheet
   * - T8
     - The kit's density rules fail on the block (Activ 1.6% against 35%, Metal1 to Metal5 0.6 to
       5.3%), and fill added later would change the tanks unseen.
     - minor
     - Pending. The macro becomes a finished tile with its fill drawn and extracted.
     - pending: signoff's DRC of the macro with density = true
   * - T9
     - Track resistance and inductance are not extracted. The tn tank line is 131.5 um against
       74.5 um for tp, and the bank units hang up to 120 um along 143 um rails.
     - serious (minor before the run)
     - The series resistance of the tank, bank, varactor, source and tail paths is estimated from
       the drawing by scripts/wiring_estimate.py and added to a copy of the extraction. The first
       drawing did not start at slow, band 7, vtune 1.2 V, trim code 0 (25.4 ns to 90% without
       it). The redraw with cut arrays, bank straps and wide gate tracks cut the paths 4 to 19
       times (bank plates 32 to 2.5 ohm, varactor gates 28 to 1.6 ohm, tank taps 12 to 2.9 ohm).
       With the redraw and the trim range of T3 (14 constant-gm units a line) the estimate at
       slow, band 7, vtune 1.2 V reads 16.0 ns and 0.440 Vpp at trim code 0 against 14.1 ns and
       0.466 Vpp without it, inside the startup_trim0 rows.
     - design notes, Start-up with the estimated wiring resistance; make wiring-estimate
   * - T10
     - The varactor rows are stacked gp, gp, gn, gn, with 7.2 um between the centroids of each
       pair, which unbalances tp against tn.
     - minor
     - The varactor pairs are interleaved in layout/qvco.py.
     - iq rows on the extracted block
   * - P1
     - slow_cold, 5.800 GHz: band 4 reads 5.741 GHz at vtune 0.6 V, nearer than band 3, but tops
       out at 5.786 GHz. Over vtune 0.2 to 1.0 V bands 3 and 4 overlap by -5.6 MHz at slow_cold,
       and a band's top falls 12 to 16 MHz from slow_cold to slow.
     - serious
     - Pending. Calibration searches on an edge of the usable window with a drift allowance, and
       adjacent bands overlap by at least 30 MHz within vtune 0.2 to 1.0 V at every corner.
     - pending: the model's window overlap row; calibration bench at every corner with the cold
       to hot check
   * - P2
     - With only the macro listed, gm, bank, phase_noise and qvco_block lose the block ports they
       drive, and bias_loop, which includes cells/bias.spice itself, would pass on the schematic.
     - serious
     - Pending. qvco, bias and buffer stay listed with their own layouts beside the macro, and no
       bench includes a cell file (vgs_loop includes none).
     - pending: every row printed as extracted
   * - P3
     - The mean gate's thermal noise S and the pin current I obey S^2 I = 4kT k (1 - k) Delta /
       (1 + (fm / f_p)^2), so 10 uA with a 2 MHz pole gives 13.3 nV/rtHz, above the 10 nV/rtHz
       budget before the reference is counted.
     - serious
     - The design point is 15 uA with a 1.5 MHz pole (10.1 nV/rtHz) and at most 5 nV/rtHz from the
       reference, about -108.7 dBc/Hz in total at the highest gate gain against -105 dBc/Hz.
     - vtune_port_current, vtune_port_pole and phase_noise_total
   * - P4
     - A 100 kHz reference filter is a 1.6 us time constant: 30 ns after enable it holds 1.9% of its
       final value and the frequency is 32 to 89 MHz off.
     - serious
     - The reference and its filter stay biased with en low, at micro-power, and their current is
       stated with the power-down figures.
     - settling_error; the power-down pin rows
   * - P5
     - 40 MHz reference, N of 147, LO 5.3 to 6.5 GHz: the divided LO runs at 36 to 44 MHz, and
       sampled at 40 MHz it reads 0.1 to 4 MHz.
     - serious
     - Pending. The counter runs in the divided LO's own domain with its gate synchronised in, is
       read back after a handshake or in Gray code, and a timeout in the reference domain flags an
       absent input.
     - pending: calibration bench, reset test and flow
   * - P6
     - Trim code 0 is 82, 81 and 86% of code 4 at tt, slow and slow_cold, so 6.5% one sigma is
       2.8, 2.9 and 2.15 sigma, and 16 seeds estimate sigma only to about 18%.
     - minor
     - The spread is a design figure per corner, and start-up at code 0 is the row. Moving the tail
       towards constant-gm current raised the spread to 6.1% at slow_cold, so the beta multiplier
       now runs at four times the current with four times wider devices. The spread is 3.24, 2.68
       and 3.89% at tt, slow and slow_cold, and code 0 lies 5.3, 6.6 and 3.5 sigma below code 4.
     - bias_spread bench (`make bias-spread`, 16 fixed seeds, tt, slow, slow_cold and fast),
       figures in the datasheet; rows startup_trim0_t90 and startup_trim0_swing
   * - P7
     - The run time was budgeted rather than measured. The clean-clone CI took 52 minutes before
       any addition, and qvco on Magic's netlist costs 10 to 12 s of CPU per simulated ns.
     - minor
     - The budget starts from measured times (design notes, CI ran 62 to 74 minutes, Sign-off
       run of the trim range and the wiring redraw, and CI over 40 minutes on an idle machine):
       sweeps of 6 ns without the tank noise at a 1.5 ps maximum step, iq runs of 11 ns without
       the tank noise, shorter model runs, bank_bit aimed at bank_monotonic, the script tests
       beside the sign-off runs. The clean-clone run of commit 2e9e981 took 2320 s (38.7
       minutes) against 4440 s before.
     - CI wall time in the design notes: 2320 s for commit 2e9e981, 2425 s for commit 5e8e291 and
       4049 s for commit 709165a (the same work); pending: review_P7, 40 minutes not met in every
       run
   * - P8
     - The budget listed the cores at 8.0 mA against 10.24 mA built, and the tail saturation
       voltage at most 0.2 V against 0.337 V at slow, where trim code 7 would use most of the 35 mV
       margin.
     - minor
     - The datasheet's budgets follow the built circuit: the cores at 13.8 mA of 21.6 mA at tt, and
       a tail saturation voltage of 0.28 V at trim 4 and 0.29 V at trim 7 at slow with the wider
       tail, leaving 59 and 29 mV in band 7.
     - headroom bench at trim codes 4 and 7, run at slow and slow_cold with `signoff sim`, no row
   * - P9
     - en tied to vdd: start-up at slow_cold misses 20 ns, and after a slow ramp the bypass
       releases early, so the tails start high.
     - minor
     - None. en must rise on a settled vdd (pins, Enable).
     - no bench
