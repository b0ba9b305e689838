Ramp-reference loop gain read off the closed loop
=================================================

Symptom: the stability bench gave the ramp-reference loop 33.4 dB of DC gain at ss_cold and 27.7 dB at the
crossed corner ss_cold_rclow, from which the page on crossed corners derived a 4% error of the ramp current. A
Tian probe at the gate of the regulating pair's SENSE device, on copies of the bench, gave 44.5 dB at ss_cold.

Cause: the bench drove VREFP with an AC source and took the loop gain as T = H/(1 - H) from H = SENSE/VREFP.
That holds for an amplifier that sees only VREFP - SENSE. The pair's tail also follows VREFP's common mode, so
H carries a second path, which at ss_cold is large enough to move T's low-frequency value by 11 dB. The phase
margin agreed with the probe within about 1 degree.

Fix: the bench breaks the loop with a Tian probe (two AC runs, a voltage and a current injection). The
product netlist has no pin there, so the control block scales the SENSE device XMA1 to nothing and the deck
places a copy of it with its gate behind the probe. A test checks the copy against ``spice/bias.spice``. On
the schematic the bench now gives 68.8, 77.5 and 59.2 degrees with 49.0, 44.6 and 46.3 dB at tt, ss_cold and
ff_hot (before the stages' own bias pins were put on the block), and 40.6 dB at ss_cold_rclow
(``signoff sim sweeps/crossed.toml stability``, commit 011b650).
