ZCD slow to recover from overdrive on the drawn wiring (open)
=============================================================

Symptom: with both ZCD stages stored, the extracted first stage loses transfers at tt that the schematic
makes cleanly. ``signoff sim signoff/vinca.toml gain1 --corner tt`` on commit 3ac8a42 counted 21 phase faults:
in every full-scale transfer the half whose output ends low made one ZCD edge, so the gain was withheld. The
schematic gives no fault at any corner (``--schematic``, same commit's circuit). Waveforms of the same deck
(a copy run in ngspice with the ZCD's nodes saved, transfer 0, N half) show:

- X crosses Y 7.2 ns into the phase and Z rises 3.0 ns later, because S2 has to come down from 1.78 V, where
  the preset's overdrive left it, to the trip at about 0.96 V, and it carries 23 fF of wiring (D2A 17 fF);
- the coarse overshoot reaches 80 mV against a 78 mV kick, so X - Y goes to only -14 mV after the kick, and X,
  still rising, crosses Y again before the ZCD, now saturated the other way (S2 at 0.24 V), has turned;
- Z therefore never falls, the fine ramp never starts, and the output ends where the coarse ramp left it.

The residue common mode rises for the same reason: the fine edge comes about 4 ns after X crosses Y, so X ends
up to 19 mV above Y and stage 3's output about 75 mV above VCM.

Cause: the second stage's output swings from rail to rail under the preset's and the kick's overdrive, and its
recovery is a slew of S2 and D2A through the drawn wiring. The ZCD bench gives 1.1 to 1.2 ns on the schematic
because it carries no wiring on those nodes; with 16 fF on each inner node (a bench copy) it gives 2.3 to 2.5 ns.
The balancing of G2A and G2B in the layout (design failure note "Systematic offset from the ZCD's floating
gates") raised S2 from 17.5 to 23.3 fF. The old ZCD had the same recovery but fired 5 to 13 mV early because of
its threshold offset, which hid part of it.

Attempts:

1. The first version of the storage (design failure note "Second-stage offset storage alone left the falling
   edge stuck"), with the inverter on ZB: 2.4 to 2.8 ns on the review decks.
2. Threshold inverter into a buffer, smaller second stage (4/0.18, mirror 1.5/0.35): 1.1 to 1.2 ns on the
   schematic, 3.0 ns on the extracted stage of commit 3ac8a42 (above).
3. lvt clamps from S2 to VCM (a 0.42/0.35 PMOS and a 0.42/0.15 NMOS, gates on VCM) added to a copy of the
   extracted netlist: S2's peak fell from 1.78 to 1.67 V, the coarse delay stayed at 3.0 ns and the low half
   still made one edge (hand run of the gain1 deck, 400 ns).

Where it stands: the drawing of commit b05c933 keeps S2 at 18 fF and the kick clear of the array's straps, and
``signoff sim signoff/vinca.toml gain1 --corner tt`` on its tree gives no phase fault, a coarse overshoot of
76.9 mV against an 81.3 mV kick and a gain of 1.946 to 1.964 (2.7%, against the 1% row). The margin is a few
millivolts, and the sign-off run gives the other corners.

Fix: open. The second stage needs a swing limit close to its trip (a clamp referenced to the trip copy, or a
lower-gain load) or more current into its drawn capacitance, and the ZCD bench must carry the drawn wiring of
its inner nodes so that its delay rows speak for the drawn stage. The kick and coarse overshoot are then set as
one budget of the transfer phase.
