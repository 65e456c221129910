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
