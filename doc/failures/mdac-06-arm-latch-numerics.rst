Edge-counting latch flipping in simulation
==========================================

Symptom: the ARM latch of phase_ctl flipped with no input, and Z pulses were skipped, with gear integration or
time steps above 0.2 ns.

Cause: numerical, from the integration of a weakly held latch node. It shows that the latch holds its state with
little margin.

Fix: the stage benches use trapezoidal integration with a 0.1 ns maximum step. The latch itself is still to be
made stronger. The converter benches take 0.2 ns steps, which the lost fine phases of the whole converter
showed to be needed there too.
