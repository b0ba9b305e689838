Design failures
===============

One note a failure, with its symptom, cause and fix. A figure that names its command and commit comes from that run.
The other figures in these notes are schematic figures of the block benches (``benches/mdac_tran.sp``,
``benches/gain1.sp``, ``benches/zcd_offset.sp``, ``benches/strongarm_cm.sp``, ``benches/flash_thr.sp``,
``benches/startup.sp`` and ``benches/stability.sp``), one-off DC sweeps and stage-1 decks, run in ngspice at the
corner named while the block was designed. Those runs were not recorded with their commit, so their figures tell the
story of the failure and are not sign-off figures. A note marked open has no working fix yet, and its rows stand on
``signoff/pending``.

Comparator
----------

- Comparator hysteresis and common-mode shift
- Spurious comparator fire before tracking
- A 40 mV input decided backwards
- Ladder taps 10 mV off at the end of a phase
- Ramp reference loop not regulating
- Sub-ADC stuck at ss_cold
- Outer flash thresholds 30 mV off
- ngspice fatal error at ss from a long pull-up
- Ramp reference phase margin 48 degrees at ff_hot
- Ramp-reference loop gain read off the closed loop

Converter
---------

- Whole-converter transient too slow for CI
- Stage 3 overshoot sets the third-stage common mode
- cm3 read the wrong samples
- First stage loaded by ideal capacitors

Layout
------

- Layout script: PMOS bodies and finger widths
- Layout: metal3 tracks too close to the MIM capacitors
- Extracted first stage: phase faults from wiring loads (open at ss_cold)
- Systematic offset from the ZCD's floating gates

Logic
-----

- Logic testbench missed a capture race

MDAC
----

- Residue droop after the ramps
- Level-dependent error from a leaking cascode
- X and Y resets leaking at ff_hot
- No source current at ss
- Fine current a quarter of its value at ss_cold
- Edge-counting latch flipping in simulation
- Loop delay printed as zero
- Unequal reset injection at ss_cold
- Lost fine phases in the whole-converter runs
- Subthreshold resets at ss_cold
- Random offset from the ZCD's second stage
- First-stage gain below 1.98 at tt and ff_hot (open)
- Trim range smaller than the offset
- Transfer phase too short on the extracted first stage at ss_cold, and stuck Z at ff_hot (open)
- Second-stage offset storage alone left the falling edge stuck
- Extra Z edge at the start of a transfer
- ZCD slow to recover from overdrive on the drawn wiring (open)

Tester
------

- Second analysis breaks the co-simulation
- Shared library skips the start-up file
- Temperature lost on reset
- Kick read 10% low
- Trim codes out of order in the stage bench
- ZCD bench on the bias block: settling against the operating point, open references
- Transfer checks that read another transfer or a short file
- Deck measurements that passed without their event
