ZCD bench on the bias block: settling against the operating point, open references
===================================================================================

Symptom: once ``benches/zcd_offset.sp`` took its ZCD current from the bias block instead of an ideal source, its
auto-zero settling measure found no crossing in most runs and the bench gave no figures. The sign-off run also
noted that the bench's operating point converged only by ngspice's transient fallback.

Cause: the settling measure compared G2A - G2B with its value at the operating point, which the ideal source had
made equal to the settled auto-zero state. With the bias block the ZCD current moves a little once the ZCD
switches, so the periodic state sat 0.37 mV away and the error never fell under 10 uV. The open VREFP and VREFN
inputs left the block's ramp regulation without an operating point.

Fix: the error is taken against the value at the end of the last auto-zero, the periodic steady state, over the
fourteen cycles before it. ``benches/zcd_bias.inc`` drives both references as the ladder sees them (1.3 and
0.5 V through 50 ohm), and the operating point converges by gmin stepping. The ZCD's figures did not move.
