# qvco layout

qvco, both cores with their coupling devices, lag resistors, tails, varactors, band banks and the
cross wiring, is drawn by layout/qvco.py from the PDK's PCells (SG13_dev nmos, pmos, cmim, rppd,
ptap1, ntap1 and via_stack). Wires are plain shapes placed by the script. The tank inductors are not
drawn, and they attach at the tank ports. `make layout` writes build/qvco.gds, which is never
committed, and `make layout-png` redraws doc/qvco_layout.png from it with scripts/layout_png.py.

![qvco layout](../doc/qvco_layout.png)

## Floorplan

The block is 378 by 361 um. One oscillator cell is drawn and placed twice, mirrored about the
block's vertical centre line, with core Q on the left and core I on the right. From the centre
outward each half holds the core in its guard ring of substrate ties, the tp column, a bundle of
vertical Metal3 lines with the varactor PMOS and the bank switches under it, and the tn column. The
tp column holds the coupling capacitor cc_p, the fixed capacitor and the seven bank capacitors on
tp, and the tn column holds cc_n and the seven bank capacitors on tn. A TopMetal2 tank rail, 4 um
wide, runs over each column and carries the tank port, and TopMetal1 lines 2 um wide join the core
to the rails. The bias resistors stand in one row above the bundle, their lower heads on the
bundle's lines and their upper heads on Metal2 buses. vtune, vmid and band0 to band2 cross the
block on Metal4 buses along its top edge.

The core is built in rows of PCells. From the bottom they are the tail on the core's centre line,
two mcp rows (ABBA and BAAB, so the two mcp devices share a common centroid in both directions), the
mxc row (ABBA) and the msw row (ABBA), where A is side p and B is side n. Each row carries its source
and drain nets on Metal2 tracks over the fingers and its gate nets on Metal2 tracks below the
contacted poly bar. Over every msw and mcp PCell stand four Metal3 columns 0.5 um wide (the tank
net, sp, sn and tail), so that no drain or source current runs far along a thin track, and the
tail tracks are 1.6 um wide. The tp and tn tracks never run side by side, because their coupling
adds directly to the tank.

The cross lines are four Metal4 lines of equal length and width, 0.8 um apart, with a floating
dummy line outside each end line. Each oscillator has four Metal3 pins (tp, tn, cp, cn) that cross
all four lines, and the metal is mirror-symmetric. The swap of the pair into core Q sits only in
where the vias are, so the straight pair into core I gets the same crossovers. The lines are
ordered q_tn, i_tp, q_tp, i_tn, so that each tank's lines have the same neighbours.

## Sizes drawn

Every device size is in the table at the top of layout/qvco.py, named as in cells/. A split device
is several PCells in parallel, which LVS merges.

| Device | Drawn as | W | L | Fingers |
|---|---|---|---|---|
| msw | 4 PCells ABBA, 2 a side | 96 um | 0.13 um | 48 |
| mcp | 8 PCells in two rows, 4 a side | 192 um | 0.13 um | 96 |
| mxc | 4 PCells ABBA | 4 um | 0.13 um | 2 |
| mtail | 1 PCell | 160 um | 0.5 um | 32 |
| varactor PMOS | 2 PCells a side, one n-well at vss | 48 um | 0.5 um | 48 |
| bank switch | 1 PCell a unit | 32 um | 0.13 um | 16 |
| bit pull-down | 1 PCell a bit | 1 um | 0.13 um | 1 |
| rcp | rppd | 6 um | 0.5 um | |
| rg, rm | rppd | 0.5 um | 77 um | |
| rfeed, ra, rb | rppd | 0.5 um | 190 um | |
| cc | cmim | 31 um | 31 um | |
| cfix | cmim | 12.2 um | 12.2 um | |
| ca, cb | cmim | 8 um | 8 um | |

## Ports

Labels sit on the metal's layer with datatype 25 in the top cell.

| Port | Layer | Place (um) |
|---|---|---|
| i_tp, i_tn | TopMetal2 | (102.4, 20), (172.9, 20) |
| q_tp, q_tn | TopMetal2 | (-102.4, 20), (-172.9, 20) |
| vbn_i, vbn_q | Metal2 | (7, 3), (-7, 3) |
| vtune, vmid, band0, band1, band2 | Metal4 | x = 0, y = 359.3 to 362.5 |
| vss | Metal1 | (8.89, 12), on the guard ring of core I |

## Checks

signoff/qvco.toml signs off the drawn block: the kit's DRC deck, LVS with Magic and netgen, Magic's
extraction, one row and the planted layout fault. Wiring is extracted as capacitance only. Magic's
resistance extraction (`parasitics = "rc"`) was tried once at tt, and it gave metal segments of
kilo- to gigaohms on the tank, tail and vss nets, on which the block did not oscillate. scripts/layout_rules.py measures LU.b (every part
of an N+ area outside an n-well within 20 um of a substrate tie) and the space beside wide lines on
build/qvco.gds, and `make test` runs it after `make layout`. Its tests draw a small passing and a
small failing case of each rule.

The row block_frequency runs benches/qvco_block.sp, which holds qvco alone with the two lumped tank
inductors, a bench bias of 0.25 mA into a diode of the tail's unit for each core, vmid and vtune at
0.6 V through 1 kohm, and band code 4. It starts from the operating point with a 0.3 ns quadrature
current kick across each tank and reads the frequency over the last 3 ns of 8 ns. Results from
`signoff run signoff/qvco.toml -j 2` and from `signoff sim` on the schematic and on the project's
extraction:

| Netlist | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| schematic (GHz) | 5.920 | 5.764 | 5.786 | 6.057 |
| Magic's extraction (GHz) | 5.408 | 5.265 | 5.298 | 5.537 |
| project extraction (GHz) | 5.435 | 5.298 | 5.323 | 5.552 |

The drawn block runs about 8% below the schematic, and the row (5.6 to 6.2 GHz) stands in
signoff/pending until the tank capacitors are resized for it. Magic's extraction puts the following
wiring capacitance on the tank nodes, each node's total to every other net.

| Node | i_tp | i_tn | q_tp | q_tn |
|---|---|---|---|---|
| wiring capacitance (fF) | 97.8 | 122.3 | 97.5 | 122.7 |

Between tp and tn of one tank it is 21.8 fF for both tanks. Counted across each tank with every
other net held at AC ground, it is 65.09 fF for I and 65.04 fF for Q, a difference of 0.05 fF. Of
the frequency drop at tt, the wiring on the tank nodes gives 3.6%, the core's inner nodes (sp, sn,
tail, cpg, cng) 2.5%, the varactor nodes 1.6% and the bank nodes with the resistor bodies 2.0%,
each found by keeping only that group's capacitors in the project extraction. tn carries about 19 fF more than tp, because the
bank capacitors cb and the fixed capacitor have their bottom plates on tn.

## Project extraction

Magic extracts every finger as its own device, which makes the block slow to simulate. `make
extracted` runs `signoff extract signoff/qvco.toml qvco` and scripts/qvco_extracted.tcl, which
writes build/qvco_extracted.spice: the schematic of qvco flattened with signoff's net names (x1/n
becomes x1_n) and every Cw and Rfloat line of Magic's netlist. Magic leaves the a and b nets of
interchangeable bank units unnamed, so the script names them from the switch that joins each pair
and from the plate that each net takes on its capacitor. A scratch configuration with `extracted =
"build/qvco_extracted.spice"` passed LVS and pex (2853 fF of wiring), and its frequency at tt came
within 0.5% of Magic's netlist in 16 s of CPU against 103 s.
