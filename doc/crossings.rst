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

benches/crossings.sp runs the whole circuit four times as sweep runs (bands 0 and 7, vtune 0 and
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

One trial run of ``make crossings`` on the schematic with estimated wire loads gave the figures
below. It will be repeated on the final circuit.

========================== ========== ========== ========== =========== =========== ====== ======
Figure                     sf_hot_low fs_hot_low ff_hot_low tt_hot_high ff_hot_high ss_bcs ff_wcs
========================== ========== ========== ========== =========== =========== ====== ======
freq_band0_v0_ghz          6.46       6.44       6.39       6.42        6.37        6.62   6.31
freq_band0_v1p2_ghz        6.23       6.20       6.16       6.21        6.15        6.38   6.09
freq_band7_v0_ghz          5.46       5.43       5.41       5.45        5.41        5.67   5.25
freq_band7_v1p2_ghz        5.34       5.31       5.30       5.36        5.32        5.54   5.17
out_vpp_band0_v0           0.528      0.475      0.495      0.659       0.646       0.531  0.614
out_vpp_band7_v1p2         0.469      0.420      0.447      0.661       0.650       0.483  0.596
tail_ma                    3.94       3.66       3.86       5.89        5.97        4.11   4.17
t90_band7_v1p2_ns          15.6       17.5       15.0       8.84        8.03        12.4   9.34
iq_error_deg               0.014      0.009      0.003      0.008       0.005       0.010  0.006
peak_tank_v                1.38       1.33       1.34       1.70        1.69        1.41   1.59
peak_varactor_gate_well_v  1.26       1.23       1.23       1.35        1.34        1.28   1.24
peak_bank_drain_gate_v     1.11       1.11       1.11       1.37        1.37        1.12   1.36
peak_bank_drain_source_v   0.52       0.46       0.46       0.69        0.66        0.56   0.50
peak_msw_drain_source_v    0.79       0.72       0.71       0.95        0.91        0.84   0.82
peak_msw_drain_gate_v      0.68       0.59       0.60       0.90        0.86        0.76   0.65
peak_mxc_drain_source_v    0.87       0.79       0.78       1.02        0.98        0.92   0.85
peak_buffer_gate_source_v  0.99       0.90       0.89       1.07        1.01        1.05   0.96
========================== ========== ========== ========== =========== =========== ====== ======

Every corner oscillated in every case and locked in quadrature. Two figures come close to a row.
The bottom band at ss_bcs ends at 5.54 GHz, 56 MHz below the 5.6 GHz edge, and fs_hot_low starts in
17.5 ns against 20 ns. Band overlap is not measured here, because only bands 0 and 7 run.

The highest device voltage is the tank node at 1.70 V (tt_hot_high, trim 7), which is the drain to
bulk junction of msw and mxc and lies above the 1.6 V target. Every terminal pair listed above
stays at or below 1.37 V. The varactor divider, the vmid level and the tail currents set these
peaks, so they must be read again on the final circuit.
