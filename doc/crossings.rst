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

================ ======= ======== ====== ====== ====
Corner           Process Passives Supply Temp   Trim
================ ======= ======== ====== ====== ====
sf_hot_low       sf      typical  1.08 V 125 C  4
fs_hot_low       fs      typical  1.08 V 125 C  4
ff_hot_low       ff      typical  1.08 V 125 C  4
tt_hot_high      tt      typical  1.32 V 125 C  7
ff_hot_high      ff      typical  1.32 V 125 C  7
ss_bcs           ss      bcs      1.08 V 125 C  4
ff_wcs           ff      wcs      1.32 V -40 C  4
sf_hot_low_trim0 sf      typical  1.08 V 125 C  0
ss_bcs_trim0     ss      bcs      1.08 V 125 C  0
================ ======= ======== ====== ====== ====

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
crossings -j 4`, 10 minutes on 4 cores) on the drawn block: qvco from its project extraction
(build/qvco_extracted.spice, the schematic's devices with every capacitor of Magic's netlist of
build/qvco.gds), bias and buffers from the schematic with their estimated wire loads, at commit
69403ac of the sources (the trim range of 14 constant-gm units a line, the 320 um tail and the
redrawn wiring).

========================== ========== ========== ========== =========== =========== ====== ====== ================ ============
Figure                     sf_hot_low fs_hot_low ff_hot_low tt_hot_high ff_hot_high ss_bcs ff_wcs sf_hot_low_trim0 ss_bcs_trim0
========================== ========== ========== ========== =========== =========== ====== ====== ================ ============
freq_band0_v0_ghz          6.351      6.343      6.311      6.306       6.270       6.424  6.305  6.368            6.440
out_vpp_band0_v0           0.574      0.520      0.553      0.706       0.708       0.573  0.638  0.558            0.555
tail_ma                    6.95       5.78       6.53       10.20       9.95        6.93   6.83   5.71             5.77
freq_band0_v1p2_ghz        6.134      6.117      6.089      6.108       6.071       6.208  6.086  6.138            6.215
out_vpp_band0_v1p2         0.576      0.523      0.556      0.709       0.710       0.573  0.644  0.560            0.556
freq_band7_v0_ghz          5.552      5.525      5.513      5.524       5.495       5.694  5.411  5.544            5.690
out_vpp_band7_v0           0.565      0.512      0.550      0.712       0.713       0.554  0.652  0.541            0.532
freq_band7_v1p2_ghz        5.400      5.372      5.361      5.385       5.356       5.539  5.272  5.388            5.530
out_vpp_band7_v1p2         0.566      0.512      0.551      0.713       0.715       0.554  0.655  0.543            0.534
t90_band7_v1p2_ns          9.0        8.7        7.9        6.1         5.3         9.1    3.8    10.3             10.1
iq_error_deg               0.092      0.057      0.076      0.093       0.091       0.093  0.094  0.053            0.069
peak_tank_v                1.52       1.44       1.47       1.90        1.87        1.54   1.73   1.45             1.47
peak_varactor_gate_well_v  1.37       1.32       1.32       1.50        1.46        1.40   1.36   1.32             1.35
peak_bank_drain_gate_v     1.13       1.12       1.12       1.38        1.37        1.13   1.38   1.12             1.12
peak_bank_drain_source_v   0.60       0.50       0.53       0.77        0.72        0.61   0.60   0.52             0.53
peak_msw_drain_source_v    0.92       0.85       0.87       1.14        1.13        0.95   0.92   0.85             0.88
peak_msw_drain_gate_v      0.96       0.79       0.84       1.22        1.15        1.01   0.92   0.83             0.88
peak_mxc_drain_source_v    1.10       0.94       0.98       1.34        1.27        1.14   1.04   0.99             1.04
peak_buffer_gate_source_v  1.06       0.96       0.96       1.18        1.13        1.11   1.01   1.03             1.08
========================== ========== ========== ========== =========== =========== ====== ====== ================ ============

Every corner oscillated in every case and locked in quadrature within 0.1 deg, so no crossing adds
a row. At trim code 0 the bottom band starts in 10.3 ns at sf_hot_low and 10.1 ns at ss_bcs, with
at least 0.53 Vpp at the buffers. The bottom band at ss_bcs ends at 5.530 to 5.539 GHz at vtune
1.2 V, 61 MHz or more below the 5.6 GHz edge, and the top band at ff_wcs starts at 6.305 GHz, 105
MHz above 6.2 GHz. Band overlap is not measured here, because only bands 0 and 7 run.

The tail current at 1.32 V and 125 C with trim code 7 (10.2 mA at tt_hot_high, against 7.2 to 7.4
mA before the trim change) sets the peaks. Across gate oxide or channel the largest are 1.50 V from
varactor gate to well at tt_hot_high, 1.38 V from bank switch drain to gate and 1.34 V across mxc,
all under the 1.6 V target of the plan. The varactor gate's peak rose from the 1.46 V of the
drawing before, and stands in signoff/pending (varactor_gate_peak) until it is brought back. The
tank node reaches 1.90 V to vss at tt_hot_high, the reverse bias of the msw and mxc drain to bulk
junctions, not a voltage across oxide or channel; it is recorded and not mended, since the plan's
target covers Vds and Vgd only.
