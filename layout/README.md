# qvco layout

qvco, both cores with their coupling devices, lag resistors, tails, varactors, band banks and the
cross wiring, is drawn by layout/qvco.py from the PDK's PCells (SG13_dev nmos, pmos, cmim, rppd,
ptap1, ntap1 and via_stack). Wires are plain shapes placed by the script. The tank inductors are not
drawn, and they attach at the tank ports. `make layout` writes build/qvco.gds, which is never
committed, and `make layout-png` redraws doc/qvco_layout.png from it with scripts/layout_png.py.

![qvco layout](../doc/qvco_layout.png)

## Floorplan

The block is 384 by 356 um. One oscillator cell is drawn and placed twice, mirrored about the
block's vertical centre line, with core Q on the left and core I on the right. From the centre
outward each half holds the core in its guard ring of substrate ties, the tp column, a bundle of
vertical Metal3 lines with the varactor PMOS and the bank switches under it, and the tn column. The
tp column holds the coupling capacitor cc_p, the fixed capacitor and the seven bank capacitors on
tp, and the tn column holds cc_n and the seven bank capacitors on tn. A TopMetal2 tank rail, 4 um
wide, runs over each column and carries the tank port, and TopMetal1 lines 2 um wide join the core
to the rails. Above the bank, one row for each bit holds the bit's PMOS feed and NMOS pull-down:
the three feeds stand at the bundle's left in one n-well, which an ntap ties to vref, and the
pull-downs stand between two columns of substrate ties. The source and drain of a feed share one
Metal2 track, split at the device, with vref to the left and the bit's bias node to the right. The
bias resistors stand in one row above these, their lower heads on the bundle's lines and their
upper heads on Metal2 buses. Each varactor gate's divider is three equal rppd units side by side:
one from vtune, and two joined at their upper heads by a short Metal1 strap, whose other lower head
sits on a Metal2 vref bus just below the row. vref comes down to that bus and to the feeds on the
Metal3 lane of its riser, and each bias node goes up to its bus on a lane of its own. vtune, vref
and band0 to band2 cross the block on Metal4 buses along its top edge.

The varactor PMOS stand in four rows, gp, gn, gn, gp from the bottom, so that the two gates of a
core share a centroid and tp and tn see the same varactor. Each gate track is 0.9 um of Metal2 with two Via1 cuts on
every finger, and runs out beside its coupling capacitor to a riser of Via2, Via3 and Via4 arrays
under a Metal5 extension of the capacitor's bottom plate.

Each bank switch's drain track (a) leaves to the left and its source track (b) to the right, on
Metal2 straps 3.6 and 2.6 um wide, to stacks of 6 by 6 cuts between the bundle and the columns: a
rises to a Metal5 strap onto the bottom plate of ca, and b to a TopMetal1 strap onto the top plate
of cb. The resistor heads reach their tracks on thin extensions. The TopMetal1 lines and the
capacitor top plates join the rails through two TopVia2 cuts each.

The core is built in rows of PCells. From the bottom they are the tail on the core's centre line,
two mcp rows (ABBA and BAAB, so the two mcp devices share a common centroid in both directions), the
mxc row (ABBA) and the msw row (ABBA), where A is side p and B is side n. Each row carries its source
and drain nets on Metal2 tracks over the fingers and its gate nets on Metal2 tracks below the
contacted poly bar. Over every msw and mcp PCell stand two sets of four
Metal3 columns 0.8 um wide at a 1.5 um pitch (the tank net, the PCell's own source, the other
source and tail), mirrored about the core's centre line, so that no drain track carries more than
three stripes' current. Every column meets every track it serves through a Via2 array, and each
tank column rises to its TopMetal1 line through a stack of 16 Via3, 16 Via4 and 4 TopVia1 cuts.
The tail tracks are 1.6 um wide. The tp and tn tracks never run side by side, because their coupling
adds directly to the tank.

Each tail returns to a vss pin of its own half. The tail's vss track is the lower of its two
Metal2 tracks, so the tail columns stop above it. A Via2 array (3 rows, 0.41 um pitch) joins that
track to a Metal3 plate, and a Via3 array joins the Metal3 plate to a Metal4 plate of the same size,
57.5 by 4.41 um, which lies under the tail and its tracks out to the guard ring and carries the vss
pin. The Metal4 plate meets the ring's Metal4 spine, so the two halves and the substrate ties stay
joined, but no tail current has to cross to the other half. The DC resistance from the tail's
source contacts to its pin is 0.318 ohm with the typical sheet and cut resistances of the kit's
Magic extraction deck and 0.615 ohm with its high-end values (scripts/layout_resistance.py). The
supply must be joined along the plate, for example by a Via4 array to a Metal5 strap, because one
via at the label would carry the whole tail current.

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
| mtail | 1 PCell | 320 um | 0.4 um | 64 |
| varactor PMOS | 2 PCells a side, rows gp gn gn gp, one n-well at vss | 48 um | 0.5 um | 48 |
| bank switch | 1 PCell a unit | 32 um | 0.13 um | 16 |
| bit pull-down | 1 PCell a bit | 1 um | 0.13 um | 1 |
| bit feed (PMOS) | 1 PCell a bit, n-well on vref | 0.5 um | 0.13 um | 1 |
| rcp | rppd | 6 um | 0.5 um | |
| rg, rm1, rm2 (divider units) | rppd, 3 a gate | 0.5 um | 132 um | |
| ra, rb | rppd | 0.5 um | 190 um | |
| cc | cmim | 31 um | 31 um | |
| cfix | cmim | 7.4 um | 7.4 um | |
| ca, cb | cmim | 8 um | 8 um | |

## Ports

Labels sit on the metal's layer with datatype 25 in the top cell.

| Port | Layer | Place (um) |
|---|---|---|
| i_tp, i_tn | TopMetal2 | (102.4, 20), (172.9, 20) |
| q_tp, q_tn | TopMetal2 | (-102.4, 20), (-172.9, 20) |
| vbn_i, vbn_q | Metal2 | (7, 3), (-7, 3) |
| vtune, vref, band0, band1, band2 | Metal4 | x = 0, y = 354.5 to 357.7 |
| vss | Metal4 | (52, 3.845) and (-52, 3.845), on the return plate under each core's tail |

## Checks

signoff/qvco.toml signs off the drawn block: the kit's DRC deck, LVS with Magic and netgen, Magic's
extraction, one row and the planted layout fault. Wiring is extracted as capacitance only. Magic's
resistance extraction (`parasitics = "rc"`) was tried once at tt, and it gave metal segments of
kilo- to gigaohms on the tank, tail and vss nets, on which the block did not oscillate. scripts/layout_rules.py measures LU.b (every part
of an N+ area outside an n-well within 20 um of a substrate tie) and the space beside wide lines on
build/qvco.gds, and `make test` runs it after `make layout`. Its tests draw a small passing and a
small failing case of each rule.

scripts/layout_resistance.py measures, on build/qvco.gds, the DC resistance from each core's tail
source to the nearest vss pin, and `make test` runs it after `make layout`. It traces the nets from
the labels with KLayout, takes the tail as every transistor gated by vbn_i or vbn_q, and solves the
resistor network that klayout.pex builds by square counting over every metal and via of the vss
net. The tail current is spread evenly over the Metal1 of the source contacts, so the contacts'
own resistance is left out, and the figure is the highest source voltage per ampere with the pin at
0 V and the other pin open. It fails above 1 ohm, and when a label, a net, a gate or the file is
missing. The sheet and cut resistances are those of the kit's Magic extraction deck (ngspice
style), typical by default and high-end with `--values worst`:

| Layer | Typical | High-end |
|---|---|---|
| Metal1 | 110 mohm/sq | 135 mohm/sq |
| Metal2 to Metal5 | 88 mohm/sq | 103 mohm/sq |
| TopMetal1 | 18 mohm/sq | 21 mohm/sq |
| TopMetal2 | 11 mohm/sq | 15 mohm/sq |
| Via1 to Via4 | 9 ohm a cut | 20 ohm a cut |
| TopVia1 | 2.2 ohm a cut | 4 ohm a cut |
| TopVia2 | 1.1 ohm a cut | 2.2 ohm a cut |

They are the target and maximum columns of the SG13G2 Process Specification (sections 2.13 and
2.14, which give 14.5 mohm/sq for TopMetal2's maximum), where the metals also rise by 3500 ppm/K,
about 34% at 125 C. Square counting reads high against a tessellated solution of the same net
(0.272 ohm for each tail). The tests draw a tail with a wide strap on a cut array, one with a
single cut, a label off its metal, a pin on another net, and layouts with missing labels or files.

scripts/wiring_estimate.py measures the series resistance of each RF and DC path (tank port to
the core's drains and to every capacitor plate, bank switch to plate, coupling capacitor to
varactor gates, msw sources to mcp drains, tail, return) on build/qvco.gds with the same method,
and writes build/qvco_wired.spice, the project extraction with those resistors raised by 1.343 for
125 C. `make wiring-estimate` runs the slow, band 7, vtune 1.2 V start-up at trim codes 0 and 4 on
both netlists; CI does not run it. Its figures and the path table are in the design notes,
section Wiring redrawn with cut arrays and straps.

The row block_frequency runs benches/qvco_block.sp, which holds qvco alone with the two lumped tank
inductors, a bench bias of 0.25 mA into a diode of the tail's unit for each core, vref at 0.69 V
and vtune at 0.6 V through 1 kohm, and band code 4. It starts from the operating point with a 0.3 ns quadrature
current kick across each tank and reads the frequency over the last 3 ns of 8 ns.

The fixed capacitor sets the drawn block's frequency. With cfix at 12.2 um square (225 fF) the
drawn block ran about 8% below the schematic, so cfix is now 7.4 um square (83 fF), which brings
band 4 at vtune 0.6 V on the drawn block back to where the schematic with the 12.2 um capacitor
put it. The bank unit is unchanged. Results, each row from the run named:

| Netlist | Run | tt | slow | slow_cold | fast |
|---|---|---|---|---|---|
| schematic, cfix 12.2 um (the aim) | `signoff sim --schematic` with a scratch copy of cells/oscillator.spice | 5.918 | 5.761 | 5.783 | 6.054 |
| schematic, cfix 7.4 um, no wiring | `signoff sim signoff/qvco.toml qvco_block --schematic` | 6.589 | 6.452 | 6.490 | 6.692 |
| Magic's extraction, cfix 7.4 um | `signoff run signoff/qvco.toml -j 2` | 5.911 | 5.780 | 5.824 | 6.019 |
| project extraction, schematic device lines, cfix 7.4 um | `signoff sim` on a scratch configuration with `extracted = "build/qvco_extracted.spice"` | 5.947 | 5.825 | 5.861 | 6.041 |
| project extraction, finger lines (now), cfix 7.4 um | `signoff sim ... qvco_block -j 2` on a scratch copy of signoff/qvco.toml with `extracted = "build/qvco_extracted.spice"` | 5.911 | 5.780 | 5.824 | 6.019 |
| Magic's extraction, divider in 132 um units, varactor rows in common centroid | `.ci/run` of commit 3a31671, signoff/qvco.toml | 5.887 | 5.756 | 5.803 | 5.997 |

All figures are in GHz. The last line is the present drawing. Its longer divider units, its wider
resistor bundle and the bench's vref at 0.69 V (against vmid at 0.6 V before) together put it 0.3
to 0.4% below the drawing before them; no run separated the three. Magic's extraction of that drawing sat 0.1% below the aim at tt, and 180 MHz inside both
ends of the 5.6 to 6.2 GHz row. Its spread over the corners, 240 MHz, is narrower than the
schematic's 290 MHz: the wcs and bcs corners move only the MIM capacitors, by 10%, and less of the
drawn tank is MIM. The two extractions hold the same wiring capacitors and differ only in their
device lines. With the schematic's device lines the project extraction ran 0.35% (fast) to 0.78%
(slow) above Magic's; it now writes each device as its fingers in one line (see Project
extraction below), and the two agree to the six figures that vcomeasure.py prints, at all four
corners (5.91064, 5.7798, 5.82447 and 6.01944 GHz in both runs' values.csv).

Magic's extraction puts the following wiring capacitance on the tank nodes, each node's total to
every other net.

| Node | i_tp | i_tn | q_tp | q_tn |
|---|---|---|---|---|
| wiring capacitance (fF) | 96.5 | 120.0 | 96.2 | 120.4 |

Between tp and tn of one tank it is 21.1 fF for both tanks. Counted across each tank with every
other net held at AC ground, it is 63.91 fF for I and 63.86 fF for Q, a difference of 0.05 fF. tn
carries about 24 fF more than tp, because the bank capacitors cb and the fixed capacitor have
their bottom plates on tn. Of the frequency drop at tt from the schematic with cfix 7.4 um (6.589
GHz) to the project extraction with the schematic's device lines (5.947 GHz), the wiring
capacitors on the tank nodes give 4.4%, those on the core's inner nodes (sp, sn, tail, cpg, cng) 2.3%, those on the varactor nodes 1.9%
and the rest (bank nodes, resistor bodies and buses) 2.1%, each found by keeping only that group's
capacitors in the project extraction and running the tt deck of that run with ngspice by hand.
A capacitor that touches a tank node counts with the tank, and one between the core and another
group counts with the core.

## Project extraction

Magic extracts every finger as its own device, which makes the block slow to simulate. `make
extracted` runs `signoff extract signoff/qvco.toml qvco` and scripts/qvco_extracted.tcl, which
writes build/qvco_extracted.spice: the schematic of qvco flattened with signoff's net names (x1/n
becomes x1_n) and every Cw and Rfloat line of Magic's netlist. Magic leaves the a and b nets of
interchangeable bank units unnamed, so the script names them from the switch that joins each pair
and from the plate that each net takes on its capacitor. It names the inner node of each varactor
divider from the two named nets at the ends of its two resistors. A scratch configuration with `extracted =
"build/qvco_extracted.spice"` passed LVS and pex (2729 fF of wiring).

Each MOS goes out as one line, but as its fingers: w/ng with ng=1, m=ng and pre_layout=0, with
as, ad, ps and pd the mean of Magic's fingers of that device on each of its nets, which is how
Magic's netlist simulates them. The script finds a device's fingers by model, gate and the pair
of source and drain nets, and stops unless they number ng and add up to the schematic's w and l.
The kit divides the outer fringe capacitance cfrw by ng, so a line with ng=48 carries 1/48 of the
fringe of 48 single fingers, while pre_layout=1 (the default) sets a longer gate overlap lov (by
9 nm for the NMOS) and another charge length offset dlq; together the schematic's lines came out
0.6% high at tt. signoff takes the finger lines as the schematic's devices (it multiplies w by m; a line with half the
fingers is refused as W=48 against W=96).

The line keeps the schematic's mismatch draw for threshold and mobility, which the kit scales with
1/sqrt(m w l), and for length, but the kit's 4 nm width draw falls on the w of the line, now one
finger: 0.2% of a 2 um core finger and 0.4% of a 1 um varactor finger, where the schematic's line
gave 0.004 and 0.008%. One sigma of that draw on both varactors of the I core moves the I/Q phase
of qvco_block by 0.075 degrees at tt, against 0.002 degrees with the schematic's lines (the tt deck
of the scratch run above, by hand with ngspice, with w raised by 4 nm). The mismatch rows read
that much more spread from the project extraction, pessimistic by that much.

Times of the tt deck of qvco_block, each rerun with ngspice alone in its run folder (one thread, on
the 8-core machine with other work running, load about 7): 7.8 s of CPU on the project extraction
(the scratch run above) and 99.6 s on Magic's netlist (`signoff run signoff/qvco.toml -j 2`), 13
times as long.
