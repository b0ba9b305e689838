CPU time
========

At commit 0e956b8 the whole converter had 1,605 transistors: three stages of 420 (mdac_cmff 302 and its sub-ADC 118), the
flash with 295, the bias block with 30, and the fourth-stage load and phase buffers. Device evaluation
dominates every transient. In a plain 510 ns transient of the converter at tt, 140 of 186 s of CPU time went
to loading the matrix, 19 s to factoring and 5 s to solving, over 3,559 time points and 14,205 Newton
iterations, about 28 iterations a nanosecond. The converter benches run with KLU, trapezoidal integration,
abstol 1e-10 A, vntol 10 uV, ``xtrtol=7`` and a 0.2 ns maximum step.

The figures up to "Per bench" and in "Projected total" are from the schematic at commit 0e956b8 with the benches
and tester described here, unless a paragraph names another run. "Measured sign-off run" and "Levers that were
tried" name their own commits. They were measured on the shared 8-core machine while other simulations ran beside them (load average
5 to 9). Under that load one Newton iteration of the converter costs 13 to 16 ms, and the same transient
varies by about 10% from run to run. An idle core would be faster, but no figure here was measured on one.

What a cycle costs
------------------

One 100 ns cycle of the whole converter costs 37 to 46 s of CPU time under that load: 186 s for a plain
510 ns transient, and 39 to 46 s a cycle in the bench runs below, set-up and checks included.

The tester adds little to that. We loaded the converter deck that the tester builds (signoff's tt header) into
the tester's ngspice session and ran the same 510 ns four ways, with ngspice's iteration count (``rusage all``)
as the measure, because it does not depend on the load:

.. list-table::
   :header-rows: 1

   * - transient of 510 ns at tt
     - Newton iterations
     - time points
   * - plain, one ``tran``
     - 14,205
     - 3,559
   * - stop and resume every 100 ns, inputs held
     - 14,131
     - 3,563
   * - stop, alter the inputs and resume every 100 ns (the tester)
     - 15,120
     - 3,689
   * - the same with the inputs ramped over 1 ns instead of stepped
     - 15,167
     - 3,693

So stopping and resuming costs nothing. The 6% of extra iterations come from the converter's response to
inputs that change from one sample to the next, which a bench must have, and a ramp does not remove them.

Setting up the deck is cheap when ngspice starts with the lines that signoff sends (``set ngbehavior=hsa``
and ``set ng_nomodcheck``): 5 s of subcircuit and parameter expansion and 2 s of parsing, 6 to 8 s for one
load with or without mismatch, and 3.4 s for ``alterparam`` and ``reset`` to another supply. A batch ngspice
started without those lines spent 72.5 s expanding and 22 s parsing the same deck. Against 15 to 25 minutes
of transient, 8 s of set-up does not pay for forking transients from one loaded process, so each transient
still loads the deck in its own process.

How the runs use their cycles
-----------------------------

The tester reads a code three cycles after its sample, and the first two slots of a transient are not used.
A search gets one bit from each code, so one bisection uses one slot in three, and the searches of one
transient share the other slots.

.. list-table::
   :header-rows: 1

   * - run
     - searches
     - cycles
   * - offset at tt
     - trim search (two steps of three trials), then the trimmed transition over 0 to +16 mV, with the
       pre-trim transition over +-32 mV beside them
     - 29
   * - offset at ss_cold or ff_hot
     - trim search at 1.8 V and 27 C (12 cycles), then both transitions at the corner (24 cycles)
     - 36
   * - codes at tt
     - trim search, then 16 inputs at code centres
     - 30
   * - codes at ss_cold or ff_hot
     - trim search at 1.8 V and 27 C, then the 16 inputs at the corner
     - 32

At tt the trimmed transition starts from 0 V, because the trim search kept its code only after that code read
below 32 at zero input in the same transient. That saves one bisection step on the longest chain, 32 to 29
cycles. A scheduler that sends speculative probes into every free slot was tried on a model of the pipeline.
It gave 27 to 31 cycles at tt and 19 to 25 at the corners, depending on where the transitions lie, so it was
not adopted. With two searches the slots are already two thirds full, and a bisection that guesses ahead
spends more probes on each bit.

The block benches
-----------------

flash_thr and strongarm_cm bisect each threshold to 0.2 mV with one 104 ns transient a decision (63 and 27
decisions). Their time goes into the transient and not into its operating point: the same bisection in one
continuous transient, with the input changed after each decision, took as long (389 against 382 s for
flash_thr). It also moved the thresholds by up to 12 mV (for example the middle comparator from -6.3 to
+0.1 mV), because the first decision after an operating point is not the steady state. Their 0.1 ns maximum
step comes from the 0.1 ns print step. A 0.5 ns maximum step saved 17% of flash_thr's time but moved three
thresholds by 12 to 13 mV. Both benches were left as they are.

Per bench
---------

The CPU time of one run was measured with ``/usr/bin/time`` around
``signoff sim signoff/vinca.toml BENCH --corner C`` (user and system time, ngspice and the tester included).
The offset runs were made with ``--samples 0``. A run with a mismatch sample loads its deck in the same 6 to
8 s and otherwise costs the same.

.. list-table::
   :header-rows: 1

   * - bench
     - run measured
     - cycles
     - CPU time of that run
   * - offset
     - ss_cold (trim code 8, trimmed and pre-trim -0.25 mV, no phase fault)
     - 36
     - 1,397 s
   * - offset
     - tt (trim code 8, trimmed and pre-trim +0.25 mV, no phase fault)
     - 29
     - 1,249 s
   * - codes
     - tt (0 LSB, trim code 8, no phase fault)
     - 30
     - 1,328 s
   * - cm3
     - tt, ss_cold and ff_hot, input common mode 0.8 V (0.925 to 0.934 V at tt and ss_cold, 0.912 V at
       ff_hot, no phase fault)
     - 11
     - 476, 456 and 455 s
   * - power
     - tt
     - 9
     - 411 s
   * - flash_thr
     - tt
     - 63 decisions
     - 382 s
   * - strongarm_cm
     - tt
     - 27 decisions
     - 277 s

Measured sign-off run
---------------------

``.ci/run`` on a clean clone of commit 401aa96 (the circuits and benches of commit 011b650, the s1_offset deck's
guard, 273 unit tests and documents), alone on the 8-core machine, under ``/usr/bin/time``: 34.7 minutes of wall
time and 14,241 s of CPU time (14,140 s user and 101 s system), about 237 core-minutes, with every row's table
the same as in the run of commit 011b650 below. On two cores kept busy throughout that is about 119 minutes, at
the edge of CI's 120. The run before it:

``.ci/run`` on a clean clone of commit 011b650 (gain1 and the stage decks with stage 2 and its sub-ADC, stage 3's
input and sub-ADC in place of ideal capacitors, gain1 over +-0.8 V of residue, the macro's decoupling as MIM
capacitors and wire estimates in bias, ladder and the macro), on the 8-core machine with a helper's unit tests
running at nice 19 beside it for part of the run: 41.2 minutes and 16,568 s of CPU time (16,450 s user and
118 s system), about 276 core-minutes, with 226 unit tests passed. A gain1 run now simulates stage 2 and the
two sub-ADCs and costs about 60% more than before (396 against 231 s at tt, single runs on a shared machine).
The run before it:

``.ci/run`` on a clean clone of commit 8f3b286 (the circuits, benches and tester of commit c24d7b2; only documents
changed), alone on the 8-core machine, under ``/usr/bin/time``: 39.2 minutes of wall time and 16,262 s of CPU time
(16,149 s user and 113 s system), about 271 core-minutes, with 139 unit tests passed and every row's table the same
as in the run of commit de4cc8f below. That is over the 180 core-minutes a two-core machine gives CI by about 50%:
on two cores kept busy throughout it would take about 136 minutes, past CI's 120. The run before it:

``.ci/run`` on a clean clone of commit de4cc8f (the circuits, benches and tester of commit c24d7b2; only documents
changed), alone on the 8-core machine, under ``/usr/bin/time``: 33.5 minutes of wall time and 14,047 s of CPU time
(13,935 s user and 111 s system), about 234 core-minutes, with 139 unit tests passed. That is over the 180
core-minutes a two-core machine gives CI, by about 30%: on two cores kept busy throughout, the whole run would take
about 117 of CI's 120 minutes. The same circuits have cost 234 to 314 core-minutes over the last six runs,
measured the same way. The runs before it:

``.ci/run`` on a clean clone of commit d57f927 (the same circuits, benches and tester), alone on the 8-core machine,
under ``/usr/bin/time``: 34.7 minutes of wall time and 14,732 s of CPU time (user and system), about 246
core-minutes; the worst figure of each missed row is the one the open items give. The run before it:

``.ci/run`` on a clean clone of commit c24d7b2 (the same circuits, benches and tester as the two runs below, the
ZCD benches' bias feed moved into one include), alone on the 8-core machine, under ``/usr/bin/time``: 40.6
minutes of wall time and 17,199 s of CPU time (user and system), about 287 core-minutes. The run before it:

``.ci/run`` on a clean clone of commit e666d0a (the ZCD benches' bias block with its reference inputs driven, the
circuits and drawing of commit b05c933), alone on the 8-core machine, under ``/usr/bin/time``: 43.9 minutes of
wall time and 18,867 s of CPU time (user and system), about 314 core-minutes. Its offset runs took 1,076 to 1,256 s
against 917 to 1,184 s for the same work in the run of commit 66bde34 below, so a whole run of unchanged work
varies by about 8% from one run to the next on this machine. The run before it:

``.ci/run`` on a clean clone of commit 66bde34 (the circuits and drawing of commit b05c933, the ZCD bench with the
drawn wiring and the bias block), alone on the 8-core machine, under ``/usr/bin/time``: 41.0 minutes of wall time
and 17,471 s of CPU time (user and system), about 291 core-minutes. The offset runs took 917 to 1,184 s each and the
codes runs 1,040 to 1,098 s, against 883 to 941 s for the codes runs of commit b05c933 with the same circuits and
tester, so the same work costs up to a sixth more from one run to the next. The ZCD bench's bias block adds a few
seconds a run. The run before it:

``.ci/run`` on a clean clone of commit b05c933 (both ZCD stages stored, one-half trim, the redrawn first stage),
alone on the 8-core machine, under ``/usr/bin/time``: 37.6 minutes of wall time and 15,909 s of CPU time (user
and system, the layout, 138 unit tests and both configurations), about 265 core-minutes. That is more than the
226 core-minutes of commit 06cc5f2 measured the same way, and more than the 180 that a two-core machine gives CI.
The offset runs took 931 s each at tt (29 cycles) and the first stage's own configuration 226 s of wall time for
its three gain1 runs. Each ZCD has 26 transistors against 16 before, and the cost was not split further. The levers thought to change no figure were not in this run, and the runs below showed that each of
them does change figures. The run before it:

``.ci/run`` on a clean clone of commit 5637aa3 (faster ZCD and kick path, ready latch, 10 more transistors a half),
on 8 cores, under ``/usr/bin/time``: 77 minutes of wall time and 30,484 s of CPU time (user and system), about 508
core-minutes. The offset runs took 1,528 to 1,911 s each and the codes runs 1,626 to 1,715 s; the first stage's
own configuration took 968 s of wall time for its three gain1 runs. The run before it:

``.ci/run`` on a clean clone of commit 31fd93f, on 8 cores, under ``/usr/bin/time``: 81 minutes of wall time
and 30,911 s of CPU time (user and system, the layout, the unit tests and both configurations), so about 515
core-minutes. Every converter bench and gain1 simulated the drawn first stage's extracted netlist. The offset runs
took 1,601 to 1,980 s each (29 to 36 cycles), and the first stage's own configuration took 860 s of wall time for
its three gain1 runs. That is about 2.9 times the 180 core-minutes a two-core machine can give in CI's 120
minutes, so this run fits an 8-core machine only. The projection below was made before the extracted stage was
in the benches. The offset runs at tt took 1,601 to 1,763 s here against 1,249 s for the schematic run above, so
the extracted netlist adds to a cycle, but that run and this one shared the machine differently, and the share
of each was not measured apart.

Levers that were tried
----------------------

Two levers were expected to save cycles without moving a figure. Both were run before and after on commit
65134c1 (``signoff sim signoff/vinca.toml BENCH --corner C``, offset with ``--samples 0``), and both moved
figures, so neither was taken.

- Trim search. Each step puts three trial codes into the pipeline and waits for all three codes. Sending the
  trials highest first and ending a step at the first trial that reads below 32 gives the same code for the
  same readings and cut the trim transient from 12 to 10 cycles (offset at tt 29 to 26 cycles, 1,044 to 890 s;
  at ss_cold and ff_hot 36 to 34 cycles). But the converter remembers the previous residue, and at the nominal
  draw the reading at code 1000 and zero input lies on the 31/32 boundary: it read 31 after the trial at 0100
  and 32 after the trial at 1100. The trim code moved from 1000 to 0111 at all three corners and the pre-trim
  offset at tt from +0.25 to -1.75 mV.
- Warm-up cycles. Without its first cycle, gain1 at tt found 11 of its 12 slopes and withheld the gain, because
  that cycle is the precursor of the first counted transfer. Without its first cycle, cm3 at tt (input common
  mode 0.8 V) moved cm_max_v from 1.05081 to 1.05054 V and every input's common mode by up to 0.2 mV.

The same unchanged offset run at tt took 1,044 and 840 s of CPU on the shared machine, so single runs differ by
about 20% with the load, and only whole runs alone on the machine are compared below.

Projected total
---------------

``signoff run`` of both configurations runs the benches below. The projection takes each bench's measured
run for every run of it, the offset runs at ff_hot as at ss_cold, and the codes runs at the corners as 32
cycles at the tt run's cost a cycle. gain1 was not run for this page, so its figure is the 7a32b92 sign-off
run's (828 to 852 s a run, on 8 busy cores), and the first stage's own configuration adds its gain1 at the
same three corners. The layout checks and extraction of the drawn first stage are not counted, and no run
measured how much an extracted netlist adds to a cycle.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - core-minutes
   * - offset
     - 3 at tt, 6 at ss_cold and ff_hot (three mismatch samples at each corner)
     - 202
   * - codes
     - 3
     - 69
   * - cm3
     - 6 (two input common modes at each corner)
     - 46
   * - power
     - 1
     - 7
   * - gain1, converter configuration
     - 3
     - 42
   * - gain1, first stage's own configuration
     - 3
     - 42
   * - flash_thr
     - 3
     - 19
   * - strongarm_cm
     - 3
     - 14
   * - startup, stability, zcd_offset
     - 9
     - under 1
   * - the tester's unit tests (``python3 -m pytest -q tests``, 114 s)
     - 1
     - 2
   * - total
     -
     - 443

That is over the 180 core-minutes that a two-core machine gives in CI's 120 minutes, by a factor of about
2.4, and the offset runs alone take more than 180. The tester's own share is the 6% of iterations above, so
nothing on the side of the tester or the benches closes the gap.

What would close it
-------------------

The cost of a cycle has to come down by more than half. These levers were measured and not adopted:

.. list-table::
   :header-rows: 1

   * - lever
     - measured
     - why it is not in
   * - ``.option bypass=1``
     - 310 ns at tt in the tester's session: 106 s against 130 s of CPU time (18% less), the same iterations
     - stage 3's X and Y moved by up to 1.5 mV at the end of a transfer and Z edges moved, so every figure
       would have to be shown unchanged at every corner first
   * - fewer transistors in phase_ctl (62 a half) and the comparators (35 each, 13 of them)
     - on a copy outside the project, 310 ns at tt: a second phase_ctl on each half (372 transistors, 23%
       more) cost 20 to 29% more, and a second flash on the third residue (295 transistors, 18% more) 13 to
       21% more
     - the cost follows the transistor count, so a third fewer devices in both would save about 15%, but
       that is a change of the circuits

Together these give about 30%. The rest needs either a machine that runs a cycle in about 16 s, well under
half the time measured here, or a converter with far fewer devices per stage.
