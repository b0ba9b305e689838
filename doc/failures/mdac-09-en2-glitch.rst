Lost fine phases from a glitch on EN2 (open)
============================================

Symptom: in the whole-converter runs, 4 to 83 transfers a run made only one ZCD edge. KICK rose, Z fell after
the kick, but EN2 never rose, so the fine phase never ran and the residue ended about 120 mV low in common mode.
The codes were then off by up to 6 LSB. The stage benches, with a 0.1 ns maximum step, did not show it.

Cause: EN2 is NOR(KICKB, Z, DONE), where KICKB is the inner node of the kick latch, NOR(Z, KICK). While KICK is
low, KICKB follows Z one gate later, so a falling Z before the first real edge (the ZCD settling after the
preset) leaves EN2 high for one gate delay. That pulse sets the ARM latch, and the first real edge then sets
DONE through SD = Z and ARM, which holds EN2 low for the rest of the transfer. Whether the pulse is wide enough
to flip ARM depends on the edge rates, and so on the corner and the time step.

Attempt 1: EN2 took KICK through an inverter of its own, so that it stays low until KICK is set. On a copy of
the project, cm3 at tt with input common mode 0.9 V then showed 6 lost fine phases instead of 9 (signoff sim
cm3 --corner tt, both runs on the schematic). So this glitch is not the whole cause, and the change is not in
the circuit. In the faulty transfers DONE is set before the second edge. The remaining candidates are a race of
the minimum-size ARM and DONE latches at the release of the preset, and trapezoidal ringing on their nodes at the
converter benches' 1 ns maximum step, which the stage benches (0.1 ns) do not show.
