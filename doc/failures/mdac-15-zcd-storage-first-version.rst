Second-stage offset storage alone left the falling edge stuck
==============================================================

Symptom: the first version of the second stage's offset storage closed the second stage in unity feedback
from S2 to G2A during the auto-zero, with G2B at VCM, resized the threshold inverter to 1/0.15 and 3/0.15 and
gave it a PMOS header off during the auto-zero. Review decks of that ZCD alone (ngspice on the schematic with
drawn-like wiring, ZB at 63 fF, a coarse ramp at 23 to 29 mV/ns with a 60 mV overshoot and kick steps after it;
these decks were run in a scratch folder and are not kept with a commit) showed:

- the random offset dropped from 3.4 to 4.0 mV sd at X to about 0.3 mV, as intended;
- at ff_hot both thresholds moved by about +16 mV and the gap between rising and falling stayed at about 8 mV,
  so the early rising edge that had shortened the coarse phase was gone and the coarse overshoot grew from 72
  to 90 mV. With an 80 mV kick Z still stuck;
- the inverter's trip followed the supply (0.744, 0.883 and 1.031 V at ss_cold, tt and ff_hot) while S2 rested
  at VCM, which left -3.3 to +2.4 mV at X and slowed the fall after the kick at ss_cold;
- X crossing Y to ZB falling took 2.37, 2.47 and 2.79 ns at ss_cold, tt and ff_hot, 0.28 and 0.76 ns more than
  before at tt and ff_hot, because the inverter drove the whole ZB net.

Cause: the threshold inverter drove ZB's 48 to 63 fF directly and kicked back onto S2 through its gate-drain
capacitance, and S2's rest level was set by VCM, not by the inverter.

Fix: the second stage's mirror diode moved to the A side, so S2 falls as X rises and two inverters follow it.
During the auto-zero G2B is tied to S2 and G2A to REF, the output of a copy of the threshold inverter with its
input tied to its output, so S2 rests at the inverter's own trip at every corner and supply. The copy and the
threshold inverter carry the same header and footer, one of them switched by the auto-zero, and both sit at
1/0.42 lvt PMOS over 0.42/0.42 NMOS. The threshold inverter drives only a 1.5/0.15 buffer, which drives ZB.
The zcd_offset bench now prints the thresholds after a 65 mV coarse overshoot, the smallest overdrive after
the kick for which Z falls within 5 ns, the delay with ZB at 55 fF and the auto-zero loop's phase margin, and
project rows hold them at every corner. The kick itself is sized with the transfer-phase budget.
