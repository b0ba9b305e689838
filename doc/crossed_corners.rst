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
