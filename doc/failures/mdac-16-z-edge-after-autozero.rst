Extra Z edge at the start of a transfer
=======================================

Symptom: with the threshold inverter switched off by a PMOS header during the auto-zero, the extracted first
stage made three Z edges in every transfer whose output ended high in its P half (and the same in the N half
for the opposite sign). gain1 at tt in the sign-off run of commit 7152def (``signoff run signoff/vinca.toml``, stopped before its end) counted 10
phase faults, all of this kind, and withheld the gain; cm3 and codes at tt counted 16 to 32. The residues of
those transfers were right.

Cause: with its header off the inverter held T low, so Z was low through the auto-zero. When the auto-zero
opened, S2 sat exactly at the inverter's trip, and in a transfer in which X began a few millivolts above Y,
T rose and Z pulsed high for about 2 ns before the preset took X down. The preset held the latches in reset, so
the pulse did no harm, but it is an edge of Z inside the transfer.

Fix: the inverter's header is always on and its footer is switched off during the auto-zero (by AZ through a
minimum inverter), so T is held high and Z stays high through the auto-zero, as it was before the change, and
falls in the preset. The ready latch of the phase control already ignores a Z that is high when the preset ends.
The trip copy keeps its switched footer, so both carry the same header and footer devices.
