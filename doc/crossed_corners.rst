Crossed corners
===============

The locked corners pair slow transistors with the cold end and the lowest supply, and fast transistors with the
hot end and the highest supply. The specification allows every supply from 1.62 to 1.98 V and every temperature
from -40 to 125 C, and resistors and capacitors vary apart from the transistors. We ran each block's shortest
bench once at the crossings below, outside CI. The corners are defined in ``sweeps/crossed.toml``, which
includes the sign-off configuration, and a run looks like
``signoff sim sweeps/crossed.toml startup --corner ff_lowv_hot --samples 0``.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - resistors and capacitors
   * - ff_lowv_hot
     - ff
     - 1.62 V
     - 125 C
     - typical
   * - ss_highv_cold
     - ss
     - 1.98 V
     - -40 C
     - typical
   * - ss_cold_rclow
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_rchigh
     - ff
     - 1.98 V
     - 125 C
     - high
   * - sf_cold, sf_hot
     - sf
     - 1.8 V
     - -40 C, 125 C
     - typical
   * - fs_cold, fs_hot
     - fs
     - 1.8 V
     - -40 C, 125 C
     - typical

All runs are on the schematic, without mismatch. The bias, ZCD and comparator runs used commit 0e956b8. The
converter runs (cm3) used a copy of the working tree of that commit with the tester and bench repairs of commit
f33af0e and the first stage's estimated wire loads already removed, taken before the drawn first stage was put
into the converter benches, so they do not include its extracted wiring.

Results
-------

.. list-table::
   :header-rows: 1

   * - corner
     - startup (uA, at least 5)
     - stability (deg, at least 45)
     - ZCD offset after auto-zero (mV)
     - comparator_cm_shift (mV, project limit 10)
     - flash threshold error (mV, project limit 40)
     - cm3 at input common mode 0.8 V (V, 0.84 to 0.96), phase faults
   * - ff_lowv_hot
     - 9.74
     - 64.2
     - -6.3 (1.14 ns)
     - 16.7
     - 22.4
     - 0.913 to 0.914, 0
   * - ss_highv_cold
     - 9.04
     - 75.0
     - -3.4 (1.10 ns)
     - 4.2
     - 20.2
     - 0.925 to 0.925, 0
   * - ss_cold_rclow
     - 10.18
     - 75.6
     - -0.4 (1.28 ns)
     - 5.6
     - 16.3
     - 0.940 to 0.941, 0
   * - ff_hot_rchigh
     - 8.32
     - 65.5
     - -9.3 (1.06 ns)
     - 15.6
     - 20.8
     - 0.897 to 0.897, 0
   * - sf_cold
     - 8.72
     - 75.3
     - -2.6 (1.02 ns)
     - 2.2
     - 22.6
     - 0.926 to 0.927, 0
   * - sf_hot
     - 9.61
     - 66.5
     - -5.6 (1.13 ns)
     - 0.2
     - 23.9
     - 0.917 to 0.918, 0
   * - fs_cold
     - 8.52
     - 71.6
     - -3.6 (1.11 ns)
     - 2.5
     - 15.5
     - 0.919 to 0.920, 0
   * - fs_hot
     - 9.55
     - 63.3
     - -7.5 (1.26 ns)
     - 7.5
     - 19.4
     - 0.915 to 0.916, 0

The ZCD column gives its offset after auto-zero and, in brackets, its delay. The stability column gives the
phase margin. The cm3 column gives the lowest and highest third-stage residue
common mode over the eight inputs and the phase faults of the run.

The strongarm_cm run at ss_highv_cold did not finish within its time-out under signoff twice, on a machine that
other simulations shared (10 and 30 minutes). Its figure above comes from ngspice run directly on the deck that
signoff wrote for that corner, which finished in 4.1 minutes, so the time-outs were the machine's load and not a
failing deck.

What the crossings show
-----------------------

No block stopped working at any crossing. Every bias, stability, flash and converter figure meets its row, and
the converter made no phase fault. Two things came out that the locked corners do not show as plainly:

- The comparators' threshold moves by 16.7 mV at ff_lowv_hot and 15.6 mV at ff_hot_rchigh against the project's
  10 mV, as at ff_hot. At the cold crossings it stays within 2.2 to 5.6 mV, at the skewed hot ones it is
  0.2 mV (sf_hot) and 7.5 mV (fs_hot), and at ff_hot_rchigh the movement is not monotonic in common mode (1.6,
  10.1 and 1.2 mV at 0.8, 0.9 and 1.0 V). This is the comparator fault that stands on the pending list as
  comparator_cm_shift, and no new row was added for it.
- The ramp-reference loop's DC gain is lowest at ss_cold_rclow, where the low resistor asks for more current
  through the regulating PMOS at 1.62 V. The stability bench of commit 0e956b8 read it off the closed loop,
  which misses the amplifier's common-mode path and gave 27.7 dB there. With the loop broken by a Tian probe
  and the stages' own bias pins on the block (``signoff sim sweeps/crossed.toml stability`` at all eight
  crossings, commit 011b650, schematic), it is 40.6 dB at ss_cold_rclow and 43.5 to 50.5 dB elsewhere, and the
  phase margin is 62.4 (fs_hot) to 74.4 degrees (sf_cold). The 1% error that 40.6 dB leaves in the ramp
  current is common to both halves.

These converter runs were made on the schematic.

With the extracted first stage
------------------------------

The first stage was then drawn, and its ZCD, kick path, coarse source and preset were changed (design failure
note "Transfer phase too short on the extracted first stage"). On the tree of commit 5637aa3, with every converter
bench and gain1 simulating the extracted first stage, we ran again, outside CI and without mismatch,
``signoff sim sweeps/crossed.toml BENCH --corner C --samples 0``: cm3 at input common mode 0.8 V at ss_highv_cold
and ss_cold_rclow, gain1 at ss_cold_rclow and ff_lowv_hot, and zcd_offset (the ZCD's own deck, schematic) at all eight. The bias,
comparator and flash circuits did not change since the runs above, so those were not repeated.

.. list-table::
   :header-rows: 1

   * - corner
     - cm3 (V, 0.84 to 0.96), phase faults
     - gain1: gain_min, gain_max, gain_error_pct, phase faults
     - ZCD offset after auto-zero (mV), delay
   * - ss_highv_cold
     - 0.912 to 0.923, 0
     - not run
     - -4.1 (0.82 ns)
   * - ss_cold_rclow
     - 0.903 to 0.941, 7
     - no gain figure, 6 phase faults
     - -0.2 (1.05 ns)
   * - ff_lowv_hot
     - not run
     - 1.9713, 1.9823, 1.44%, 0
     - -7.3 (0.84 ns)
   * - ff_hot_rchigh
     - not run
     - not run
     - -10.9 (0.73 ns)
   * - sf_cold, sf_hot
     - not run
     - not run
     - -3.1 (0.79 ns), -6.6 (0.84 ns)
   * - fs_cold, fs_hot
     - not run
     - not run
     - -4.4 (0.83 ns), -8.6 (0.92 ns)

What failed there, and where it is listed:

- At ss_cold_rclow the first stage loses fine phases (7 in cm3, 6 in gain1), as it does at the locked ss_cold:
  the largest transfers do not finish within the phase. It stands on the pending list under the phase-fault rows
  of ss_cold, with the same cause.
- At ff_lowv_hot the first stage's gain is 1.9713 at its lowest, under the row's 1.98 (gain_error 1.44% against
  the first stage's 1%). At the locked corners the row stands on the pending list for ss_cold and ff_hot, where
  gain1 gives no figure; this crossing adds a case at low supply and high temperature, listed here.
- The ZCD's offset after auto-zero is negative at every hot or fast crossing, -10.9 mV at ff_hot_rchigh. That is
  the threshold shift that makes the ZCD stick after the kick at ff_hot (the same design failure note).
- ss_highv_cold converts cleanly.
