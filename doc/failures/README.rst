Design failures
===============

One note a failure, with its symptom, cause and fix. The figures in these notes are schematic figures from hand
runs of the block benches while the block was designed (``benches/mdac_tran.sp``, ``benches/gain1.sp``,
``benches/zcd_offset.sp``, ``benches/strongarm_cm.sp``, ``benches/flash_thr.sp``, ``benches/startup.sp`` and
``benches/stability.sp``, run with ngspice at the corner named), unless a note names another run. A note marked
open has no working fix yet, and its rows stand on ``signoff/pending``.
