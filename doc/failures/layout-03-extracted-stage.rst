Extracted first stage: phase faults from wiring loads (open at ss_cold)
=======================================================================

Symptom: with the drawn first stage in every converter bench, ``signoff sim signoff/vinca.toml cm3 --corner tt --at
vin_cm=0.8`` gave 45 phase faults and a third-stage residue common mode of 1.027 to 1.145 V (none and 0.921 to
0.922 V on the schematic without wire estimates). ``benches/mdac_tran.sp`` on the extracted netlist (tt, hand run in
ngspice) faulted in all 7 transfers. The ZCD's first edge came 4 to 14 ns after X crossed Y, the coarse overshoot
rose from 36 to 64 mV and the kick fell from 83 to 73 mV, so the fine phase found X already above Y.

Cause: the drawn wiring was 10 to 45 times the schematic's estimates (``signoff extract signoff/mdac_cmff.toml
mdac_cmff``, P half). X and Y had 81 and 90 fF against 5 fF, the ZCD's inner nodes 22 to 35 fF, Z and ZB 89 and
77 fF against 2 fF, and the clock lines 200 to 270 fF against 10 fF. The cell (712.9 x 415.3 um) was a row of
blocks, each taking its ports to its top edge on metal4 spines at its side, so every net of a block ran to the side,
up the spine and along the parent's channel, and the clocks and X and Y crossed the whole cell. Hand edits of a copy
of the extracted netlist showed that the ZCD's own nodes, Z and ZB mattered most. Without their wiring the stage
faulted in 4 transfers of 7, and without the clocks' wiring still in all 7. Three faults of the first drawings were
mended on the way: the ZCD's bias line beside PHSE (40 fF between them), complementary clocks side by side (85 to
100 fF) and a half's blocks in different rows.

Fix: the cell is now flat and 311.1 x 271.7 um (84,000 um\ :sup:`2`, 28% of before). The capacitor array stands in
the middle with each half's rows beside it, the ZCD in the array's row and the phase control in the rows next to it.
Nets share tracks wherever their spans do not overlap, and a net of several rows rises on one metal4 strap among its
own pins. The P half's wiring is now X 46 fF, Y 46 fF, the ZCD's inner nodes 11 to 18 fF, Z 17 fF, ZB 39 fF, CG1 and
CG2 30 and 33 fF, KICK 54 fF, and the clocks 86 to 162 fF. Sensitive nets and clocks keep 2 um between their straps
and others', because a first placement put the straps of Y and KN 0.8 um apart in one half (6.5 fF between them
against 2.3 fF in the other). ``benches/mdac_tran.sp`` on the new extracted netlist (tt, hand run) gives two ZCD
edges in each half in all 7 transfers, a residue error of +6 to +27 mV and an output common mode of 0.930 to
0.942 V. The same cm3 run with the extracted first stage gives a third-stage residue common mode of 0.936 to 0.939 V
and no phase fault.

What is left open: at ss_cold the same cm3 run gives 0.918 to 0.938 V but 33 phase faults, and
``benches/mdac_tran.sp`` at ss, 1.62 V and -40 C on the extracted netlist (nominal wiring, hand run) misses the
second ZCD edge of one half in the two largest transfers. The loop delay from X crossing Y to the ramp current
switching off is 3.2 ns at tt and 3.7 ns at ss_cold against 1.2 ns on the schematic at tt, so the coarse overshoot
nearly doubles and the fine phase of a large transfer runs out of time. The wiring is still 2 to 3 times the figures
we aimed for (X and Y 20 fF, the ZCD's inner nodes 8 fF, Z, ZB, CG1, CG2 and KICK 15 fF, a clock 60 fF), because
each single-finger device keeps its own guard ring and stubs. Doubling the ZCD's reference current (bias XMZ1 to
XMZ3 at 10/2 on a copy of commit 31fd93f's tree, extracted first stage) still left 19 phase faults in cm3 at ss_cold
and input common mode 0.8 V, and raised the third-stage common mode to 0.951 to 0.957 V, next to its 0.96 V limit,
so it was not kept. The rows missed at ss_cold stand on the pending list with this cause.

Later fix: the ZCD, the kick path and the coarse source were sized for the drawn loads, and a ready latch and a
shorter preset were added (design failure note "Transfer phase too short on the extracted first stage"), which took
the loop delay at tt from 3.2 to 2.5 ns. The slow and fast corners are still open there.
