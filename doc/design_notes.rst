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
