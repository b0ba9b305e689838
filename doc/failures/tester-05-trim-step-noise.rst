Trim codes out of order in the stage bench
==========================================

Symptom: in the Monte Carlo of the first stage on the schematic (``signoff sim sweeps/monte_carlo.toml
s1_offset --corner tt --samples 30 --seed 7 --schematic`` at commit 7152def's circuits) one draw read codes 4, 5
and 6 at -3.61, -3.99 and +1.16 mV of residue: code 5 below code 4, and a 5 mV jump to code 6 for one step of
about 1.2 mV. The sign search ended at code 5 with +2.0 mV at the input.

Cause: the time step, not the circuit. A sweep of all sixteen codes without mismatch, one transient a code
read at the end of the third transfer as the bench does, gave a residue that went back by 0.9 and 1.3 mV at
codes 2 and 10 with the project's 0.2 ns maximum step, and rose by 0.7 to 1.7 mV at every code with a 0.05 ns
step (same deck, schematic, tt). At 0.2 ns the fine ramp's end moves by up to about 1 mV of residue from one
transient to the next.

Fix: none in the bench. The 0.2 ns step is the one every converter bench uses, and a 0.05 ns step costs about
four times the CPU time. The trimmed figures of the Monte Carlo page carry this ripple, about 0.5 mV at the
input, and its step figure is the average over fifteen codes (from codes 0000 and 1111). The page gives the
codes it reads but does not state the ripple.
