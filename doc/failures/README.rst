Design failures
===============

One note a failure, with its symptom, cause and fix. A figure that names its command and commit comes from that
run. The other figures in these notes are schematic figures of the block benches (``benches/mdac_tran.sp``,
``benches/gain1.sp``, ``benches/zcd_offset.sp``, ``benches/strongarm_cm.sp``, ``benches/flash_thr.sp``,
``benches/startup.sp`` and ``benches/stability.sp``), one-off DC sweeps and stage-1 decks, run in ngspice at
the corner named while the block was designed. Those runs were not recorded with their commit, so their figures tell the story of the failure and are
not sign-off figures. A note marked open has no working fix yet, and its rows stand on ``signoff/pending``.
