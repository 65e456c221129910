Crossings
=========

The sign-off corners pair slow transistors with wcs passives and fast transistors with bcs
passives at fixed supply and temperature ends. The crossings run the shortest bench of each block
once at the other combinations that the specification's ranges allow, before the corners are
closed. They are not part of CI.

Corners
-------

The configuration is benches/crossings.toml, kept outside signoff/ so that CI does not run it.
Passives are typical unless the table says otherwise.

============= ======= ======== ====== ====== ====
Corner        Process Passives Supply Temp   Trim
============= ======= ======== ====== ====== ====
sf_hot_low    sf      typical  1.08 V 125 C  4
fs_hot_low    fs      typical  1.08 V 125 C  4
ff_hot_low    ff      typical  1.08 V 125 C  4
tt_hot_high   tt      typical  1.32 V 125 C  7
ff_hot_high   ff      typical  1.32 V 125 C  7
ss_bcs        ss      bcs      1.08 V 125 C  4
ff_wcs        ff      wcs      1.32 V -40 C  4
============= ======= ======== ====== ====== ====

The crossed passives are run where they hurt most. ss_bcs is at 1.08 V and 125 C because start-up
and swing are weakest there and the bcs capacitors put the bottom band highest, against the
5.6 GHz edge. ff_wcs is at 1.32 V and -40 C because the swing is largest there and the wcs
capacitors put the top band lowest, against the 6.2 GHz edge.

Bench
-----

benches/crossings.sp runs the whole circuit, with the drawn qvco, four times as sweep runs (bands 0 and 7, vtune 0 and
1.2 V, 10 ns each) and once from enable with seeded noise (band 7, vtune 1.2 V, 32 ns). The trim
code comes from the corner's trim_code parameter. ``post.py crossings`` prints the following.

============================ =====================================================================
Figure                       Meaning
============================ =====================================================================
freq_bandB_vV_ghz            tank frequency, last 3 ns of the sweep run (v1p2 is 1.2 V)
out_vpp_bandB_vV             smaller of the I and Q buffer outputs, differential peak to peak
tail_ma                      core I tail current at the operating point (band 0, vtune 0)
t90_band7_v1p2_ns            enable to 90% of the final buffer swing
iq_error_deg                 worst I/Q error of the four sweep runs
peak_tank_v                  tank node to vss (msw and mxc drain to bulk)
peak_varactor_gate_well_v    varactor gate to its n-well at vss
peak_bank_drain_gate_v       bank switch drain or source to gate, units of bits 0 and 2
peak_bank_drain_source_v     bank switch drain to source, units of bits 0 and 2
peak_msw_drain_source_v      switching transistor drain to source
peak_msw_drain_gate_v        switching transistor drain to gate, the differential tank voltage
peak_mxc_drain_source_v      cross-coupled transistor drain to source
peak_buffer_gate_source_v    buffer input transistor gate to source
============================ =====================================================================

Peaks are magnitudes in core I and buffer I. A sweep run's peaks are read in its last 3 ns, so the
kick never sets them, and the start-up run's over the whole run, including the enable edge.

Results
-------

The figures below come from one run of ``make crossings`` (`signoff sim benches/crossings.toml
crossings -j 2`, 12 minutes on 2 cores) on the drawn block: qvco from its project extraction
(build/qvco_extracted.spice, the schematic's devices written finger by finger with every capacitor
of Magic's netlist of build/qvco.gds, cfix 7.4 um), bias and buffers from the schematic with
their estimated wire loads, at commit 2a54b68 of the sources.

========================= ========== ========== ========== =========== =========== ====== ======
Figure                    sf_hot_low fs_hot_low ff_hot_low tt_hot_high ff_hot_high ss_bcs ff_wcs
========================= ========== ========== ========== =========== =========== ====== ======
freq_band0_v0_ghz         6.410      6.387      6.366      6.385       6.346       6.488  6.355
out_vpp_band0_v0          0.531      0.482      0.506      0.663       0.655       0.532  0.608
tail_ma                   4.91       4.65       4.96       7.22        7.40        5.02   5.07
freq_band0_v1p2_ghz       6.152      6.139      6.110      6.139       6.099       6.241  6.087
out_vpp_band0_v1p2        0.534      0.485      0.509      0.667       0.658       0.535  0.615
freq_band7_v0_ghz         5.571      5.550      5.541      5.576       5.550       5.724  5.430
out_vpp_band7_v0          0.500      0.455      0.484      0.665       0.657       0.503  0.612
freq_band7_v1p2_ghz       5.397      5.384      5.369      5.409       5.380       5.551  5.260
out_vpp_band7_v1p2        0.501      0.456      0.485      0.666       0.658       0.504  0.614
t90_band7_v1p2_ns         12.4       13.5       11.9       8.6         8.4         11.6   7.8
iq_error_deg              0.022      0.021      0.033      0.076       0.091       0.022  0.019
peak_tank_v               1.39       1.36       1.37       1.74        1.73        1.41   1.61
peak_varactor_gate_well_v 1.33       1.29       1.30       1.46        1.45        1.34   1.34
peak_bank_drain_gate_v    1.11       1.11       1.11       1.37        1.36        1.11   1.36
peak_bank_drain_source_v  0.42       0.38       0.40       0.57        0.56        0.44   0.43
peak_msw_drain_source_v   0.79       0.73       0.72       0.91        0.89        0.83   0.80
peak_msw_drain_gate_v     0.69       0.63       0.65       0.93        0.90        0.75   0.67
peak_mxc_drain_source_v   0.91       0.84       0.84       1.07        1.04        0.95   0.89
peak_buffer_gate_source_v 1.00       0.91       0.90       1.09        1.04        1.05   0.97
========================= ========== ========== ========== =========== =========== ====== ======

Every corner oscillated in every case and locked in quadrature within 0.1 deg, so no crossing adds
a row. Three figures come nearest a limit. The bottom band at ss_bcs (bcs capacitors, slow
transistors) ends at 5.551 GHz at vtune 1.2 V, 49 MHz below the 5.6 GHz edge; the top band at
ff_wcs starts at 6.355 GHz, 155 MHz above 6.2 GHz. fs_hot_low starts in 13.5 ns against 20 ns. Band
overlap is not measured here, because only bands 0 and 7 run.

Every drain to source, drain to gate and gate to source voltage listed stays at or below 1.46 V,
under the 1.6 V target of the plan: the varactor gate to its well peaks at 1.46 V (tt_hot_high,
trim 7, against 1.54 V on the schematic at ff before the drawn tank), the bank switch drain to
gate at 1.37 V, mxc drain to source at 1.07 V. The highest voltage of all is the tank node to vss,
1.74 V at tt_hot_high with trim 7, which is the reverse bias of the drain to bulk junction of msw
and mxc, not a voltage across the gate oxide or the channel. It lies above the 1.6 V that the plan
names for Vds and Vgd; it is recorded here and not mended, since the plan's target covers Vds and
Vgd only and the junction is reverse-biased. The tail current at 125 C and 1.32 V with trim 7
(7.2 to 7.4 mA) sets these peaks.

An earlier trial run, on the schematic with estimated wire loads before the repairs of the
tuning fold and the start-up, read the tank node at 1.70 V and the varactor gate at 1.35 V at
tt_hot_high; it is superseded by the table above.
