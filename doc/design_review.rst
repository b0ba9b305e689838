Design review
=============

The plan was worked through before any circuit existed, by reading and arithmetic alone. Each case in the
first table failed the plan as first written, and the design was changed to cover it. Its failing-case figures
are arithmetic on the plan, not simulations. The second table holds the faults found in the first cut, by
reading its netlists and by stage decks and single-bench runs. The last column names the bench or run that
shows each case. Benches named there are configured in ``signoff/vinca.toml`` and print their figures at every
corner unless the row says otherwise. s1_offset and wakeup are configured in the sweeps and run outside CI, and
decks named by path are design decks run by hand in ngspice.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that shows it
   * - 1
     - The kick K was smaller than the coarse overshoot at X (49.6 mV against 50 mV at tt, about 73 mV
       against 45 mV at ss_cold), so no second ZCD edge came and I2 ran both halves into compliance.
     - fatal
     - K set from the loop delay with 25% margin (about 70 mV at X). The kick capacitor swings between
       VSS and VCM, so K does not follow the supply.
     - ``gain1``, ``codes``, ``offset`` and ``cm3`` print ``phase_faults``, ``os_coarse_mv`` and
       ``kick_mv``; ``gain1`` runs trim codes 0000, 1000 and 1111.
   * - 2
     - Stage 3 drove only the flash, so its CE was 130 to 260 fF and its overshoot two to three times K.
     - fatal
     - A dummy fourth-stage input (C1 and both CMFF capacitors behind the same switches) loads stage 3
       (``spice/stage4_load.spice``). Stage 3's fine current is 12 uA.
     - ``cm3`` and ``codes`` at every corner, and stage 3's phase faults in every converter run.
   * - 3
     - Comparators with a signal pair and a reference pair move their threshold with common mode (the
       flash's +-0.6 V thresholds by 60 to 100 mV).
     - major
     - Charge-domain comparator inputs: capacitors sample the tap, then the signal, so the latch sees
       (signal - tap) at a fixed gate common mode.
     - ``strongarm_cm`` (threshold against input common mode 0.8, 0.9 and 1.0 V) and ``cm3`` at both
       input common modes.
   * - 4
     - The CPU time of the offset runs was about 48 minutes each, 96 minutes for all of them on 8 cores.
     - major
     - One continuous transient per supply and temperature (halt, alter, resume), interleaved searches,
       three mismatch samples a corner, lean transistor count, minutes set per bench.
     - The cost per cycle and the time of each bench are recorded on the CPU time page.
   * - 5
     - A constant-gm bias makes I2 drift with temperature (x0.67 to x1.48 from the trim point).
     - major
     - I1, I2 and the trim legs come from a ramp-current reference (VREFP - VREFN)/R regulated by an OTA.
     - ``stability``, ``startup`` and ``offset`` at every corner.
   * - 6
     - The pre-trim offset sigma was about 6 mV, not 3.5 mV, and beta left out the ZCD pair.
     - major
     - The ZCD's first stage is auto-zeroed (output offset storage). Beta, CE and K include the pair.
     - ``offset`` prints the pre-trim offset beside the trimmed one; ``zcd_offset`` gives the residual
       ZCD offset under mismatch.
   * - 7
     - The next stage's input switches sit inside the transfer loop and give 1 to 3% local gain error
       through I2 R (CL/CE)^2.
     - major
     - Input TGs of every stage are lvt with a flat on-resistance.
     - ``gain1`` at every corner, loaded by the real stage 2.
   * - 8
     - The budgets used the ZCD's delay instead of the loop delay (ZCD, gate and source switch-off).
     - major
     - Every budget uses the loop delay. The ZCD edge switches each source off through one gate, and
       the flip-flops only count edges.
     - ``gain1`` at ss_cold and trim 1111, and ``phase_faults`` everywhere.
   * - 9
     - The power bench could not see the correction logic, which draws nothing in d_cosim.
     - minor
     - The routed logic's power is to be added from the same run's activity once the flow exists.
     - ``power``. The logic's share is not added yet, because the flow that gives its activity is not built
       (the flow rows stand on the pending list).
   * - 10
     - The gain bench named no trim code, so it ran the mid code, where the fine source has 0.23 V of
       headroom at ss_cold instead of 0.20 V at code 1111 with 40% more current.
     - major
     - ``gain1`` converts its whole input set at trim codes 0000, 1000 and 1111 and reports the smallest
       and largest local gain over all three.
     - ``gain1`` at every corner.

Review of the first cut
-----------------------

The first cut (commit 7a32b92, schematic) was read block by block and run in stage decks with a 20 ps maximum
step and in single benches at one corner each. The rows below keep each fault, its fix or the reason for none,
and the run that shows it. Figures are on the schematic unless the row says otherwise. Figures that name no
command come from stage decks of this review, whose runs were not recorded with a commit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that shows it
   * - R1
     - At ss_cold the C2 bottom-plate reset W (4/0.15 lvt NMOS, 0.72 V of gate drive) could pull W up to VCM
       but not down, so each residue remembered the one before: gain1 gave 0.817 and 2.562.
     - serious
     - X, Y and W resets as native nfet_03v3_nvt (10/0.5, W 4/0.5). gain1 precedes every counted input by a
       full-scale residue of the opposite sign.
     - ``signoff sim signoff/vinca.toml gain1 --corner ss_cold`` on commit 0e956b8: -0.694 V for -0.7 V right
       after +0.682 V, local gains 1.960 to 2.003, no phase fault. ``gain1`` at every corner.
   * - R2
     - The trim moved stage 1 by 0.76 mV a step at tt and 0.22 mV at ss_cold, where a droop after the second
       edge cancelled about 90% of it, against pre-trim offsets of +4.75 to +24.25 mV.
     - serious
     - The droop came from the subthreshold X and Y resets of the next stage (fixed with R1). The N half takes
       the complementary code, which doubles the step, and a half-weight leg centres code 1000. The range is
       still smaller than the random offset (see R4). In the sign-off run of commit 31fd93f (extracted first
       stage) the trimmed offset was -9.75 to +7.75 mV over the nine runs, within the +-12 mV row, but not within
       the +-6 mV stretch row. In the sign-off run of commit 5637aa3 (faster ZCD, R8) it is -3.25 to +3.75 mV,
       within both, with -6.75 to +7.75 mV before trim.
     - ``benches/s1_offset.sp`` (trim step at each corner) and ``offset`` at every corner and sample.
   * - R3
     - Gain 1.951 at tt: the fine ramp slows from 29 to 25 mV/ns over the output range.
     - serious
     - Not the fine source's DC output resistance, which is 2 to 3.3 Mohm (``benches/fine_dc.sp``). The load's
       capacitance rises by 18% with the output as the PMOS of stage 2's input TGs turns on
       (``benches/load_cv.sp``). A longer cascode and a smaller PMOS were tried and left most of the
       compression. With the faster ZCD and shorter preset of R8, ``signoff sim signoff/vinca.toml gain1
       --corner tt`` on the tree of commit 5637aa3 (extracted first stage) gives 1.9823 to 2.0052 and 0.88%,
       within the rows; at ss_cold and ff_hot gain1 withholds its figures because transfers fault (R8).
     - ``gain1`` at every corner (gain_min, gain_max and gain_error_pct).
   * - R4
     - All nine pre-trim offsets were positive while stage 1 alone is symmetric.
     - major
     - Signoff gives sample k the same seed at every corner, so the nine are three draws. The random part comes
       from the ZCD's second stage, which the offset storage does not cover (8.4 mV sd at the input over eight
       seeds at tt). Without mismatch the converter's offset is 0.25 mV or less.
     - ``benches/s1_offset.sp`` and ``benches/zcd_offset.sp`` over seeds; ``offset`` with its samples.
   * - R5
     - At a 1 ns maximum step ngspice stepped across ZCD events (48 phase faults at tt). EN2 glitched for 7
       to 17 ps when Z entered a transfer high.
     - major
     - A 0.2 ns maximum step in every converter bench. EN2 takes KICK through its own inverter.
     - ``signoff sim signoff/vinca.toml cm3 --corner C --at vin_cm=0.8`` at tt, ss_cold and ff_hot (schematic,
       commit 0e956b8 with the bench repairs of f33af0e), and codes at ss_cold (schematic, 0e956b8): no phase
       fault. ``phase_faults`` rows at every corner; the extracted first stage's faults are on the pending list.
   * - R6
     - strongarm_cm at ff_hot: 18.9 mV of threshold movement over input common mode 0.8 to 1.0 V.
     - minor
     - Not fixed. The movement is not monotonic in common mode at the hot fast corners (ff_hot_rchigh: 1.6,
       10.1 and 1.2 mV) and 2.2 to 5.6 mV at the cold crossings (page "Crossed corners"), which points to leakage on the
       floating capacitor plates during the decision rather than to the charge-domain input itself. It uses
       about 19 mV of the +-200 mV redundancy of a stage.
     - ``strongarm_cm`` at every corner (comparator_cm_shift stays on the pending list) and the crossed
       corners.
   * - R7
     - At ss_cold stage 3 ran out of its 48 ns phase in every transfer (15 phase faults in cm3, third-stage
       common mode 0.787 V).
     - serious
     - Stage 3 at the full ramp current, and native resets in the fourth-stage load.
     - ``signoff sim signoff/vinca.toml cm3 --corner ss_cold --at vin_cm=0.8`` on commit 0e956b8: 0.930 to
       0.933 V, no phase fault; codes at ss_cold: 0 LSB, no phase fault.
   * - R8
     - On the extracted first stage the largest transfers did not finish within the 48 ns phase at ss_cold
       (71 phase faults and 4 LSB in the codes run of commit 31fd93f), minimum gates took 3.9 ns from the
       first edge to a settled kick, a stale Z at the end of the preset counted as the first edge at ff_hot,
       and the N half's kick was 10 mV larger than the P half's in the redrawn cell.
     - serious
     - Faster ZCD (24 and 30 uA), kick latch and kick switches, coarse source 145/1, half the preset
       resistor, a ready latch before the kick latch, and the kick nodes' straps placed first (design failure
       note "Transfer phase too short on the extracted first stage"). Open: the fine phase at ss_cold and the
       ZCD sticking after the kick at ff_hot.
     - ``benches/mdac_tran.sp`` on the extracted netlist at ss, tt and ff; ``signoff sim`` of gain1, cm3,
       codes and power at the corners; the ``phase_faults`` rows at every corner.
   * - B1
     - cm3 read a zero input first and never read its +0.7 V input.
     - bench
     - Each input's own third-stage residue is read 150 ns after its sample, and the run lasts 1100 ns.
     - ``cm3`` at both input common modes and every corner.
   * - B2
     - gain1 fed stage 1 from ideal 10 uA sources.
     - bench
     - gain1 takes its currents from the bias block.
     - ``gain1`` at every corner.
   * - B3
     - A trim run at the corner's supply and temperature passed the tester's tests.
     - bench
     - The stand-in's offset follows supply and temperature, a planted copy of the tester that trims at the
       corner fails a test, and the tester checks the supply of every transient.
     - ``tests/test_flow.py`` and ``tests/test_converter.py``.
   * - B4
     - Benches and CI named the kit and the ngspice library by absolute path.
     - bench
     - Benches leave the model line to signoff (design decks use $PDK_ROOT), and the tester finds the
       ngspice library beside the ngspice program.
     - ``.ci/run`` on a clean clone.
   * - B5
     - README and the datasheet gave lost fine phases as the cause of every miss.
     - document
     - Each miss names the causes that runs showed.
     - ``signoff/pending``, README and datasheet.
   * - B6
     - Documents quoted runs that named no command, cited files by name, and spoke of reviewers.
     - document
     - Figures name their command and commit. Figures of earlier design runs whose command was not recorded
       are marked as such in the design notes and the failure notes.
     - This page, the design notes and the failure notes.

Review of the offset change
---------------------------

Storing the ZCD's second-stage offset and returning the trim to one half change the architecture, so the change
was worked through before its design as the plan was. The proposal was: close the second stage in unity feedback
from S2 to G2A during the auto-zero with G2B at VCM, resize the threshold inverter for a trip near 0.9 V and gate
it off during the auto-zero with a PMOS header, move the trim to I2 of the P half with the N half at the mid
code, and measure the kick margin against the ZCD's falling threshold. The cases were worked by ZCD decks at the
three corners (ZCD alone with drawn-like wiring, open loop through an auto-zero, a preset, a coarse ramp with a 60
mV overshoot and kick steps, and closed loop with the kick latched from ZB), stage decks of the trim at the five
trim and corner conditions, mismatch decks of ten draws, and arithmetic. Those decks ran in a scratch folder
and are not kept with a commit; their figures are marked as review runs. The table keeps each failing case, the
fix taken and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that shows it
   * - O1
     - The storage alone did not free the falling edge. At ff_hot it moved both thresholds by about +16 mV
       and left about 8 mV between rising and falling at 1 mV/ns, so the early rising edge that had shortened
       the coarse phase was gone: the coarse overshoot grew from 72 to 90 mV and Z stuck with an 80 mV kick
       (review runs).
     - serious
     - The threshold inverter drives only a buffer, so it kicks little back onto S2 and ZB's load leaves the
       loop delay. The kick and the overshoot are one budget of the transfer phase and are sized there; the
       kick-margin rows measure against the falling threshold and stand on the pending list where they miss.
     - ``zcd_offset`` (zcd_gap_mv, zcd_fall_od_mv) and the kick_excess and kick_turn rows of ``codes`` and
       ``offset``.
   * - O2
     - X crossing Y to ZB falling took 2.37, 2.47 and 2.79 ns at ss_cold, tt and ff_hot with ZB at 63 fF, so the
       ZCD alone missed the 2.0 ns loop budget, and the change added 0.28 and 0.76 ns at tt and ff_hot (review
       runs).
     - major
     - A 1/0.42 over 0.42/0.42 threshold inverter into a 1.5/0.15 buffer that drives ZB; the second stage at
       4/0.18 with a 1.5/0.35 mirror.
     - ``zcd_offset`` (zcd_delay_ns at most 1.3 ns with ZB at 55 fF).
   * - O3
     - The inverter's trip followed the supply (0.744, 0.883 and 1.031 V at ss_cold, tt and ff_hot) while S2
       rested at VCM: -152 to +111 mV over process and supply, -3.3 to +2.4 mV at X, and a slower fall after
       the kick at ss_cold (review runs).
     - minor
     - During the auto-zero G2A is tied to REF, a copy of the threshold inverter with its input on its output,
       so S2 rests at the inverter's own trip. Copy and inverter carry matched header and footer devices, one
       switched by AZ, so neither draws current when it is not needed.
     - ``zcd_offset`` (zcd_offset_mv within +-2.5 mV under mismatch).
   * - O4
     - The kick-margin measure had no time limit. With a 70 mV kick at ss_cold the smallest Y - X after the
       kick was 3.0 mV, yet Z fell 18 ns after the kick (review run).
     - major
     - The ZCD bench finds the smallest overdrive after a 65 mV overshoot for which Z falls within 5 ns, and a
       row holds it at 5 mV. The converter benches subtract that bound from the overdrive they see and print
       the time from KICK to Z falling, which a row holds at 5 ns.
     - ``zcd_offset`` (zcd_fall_overdrive), kick_excess_codes, kick_excess_offset, kick_turn_codes and
       kick_turn_offset.
   * - O5
     - The new auto-zero loop's stability was not shown. At ss_cold the 1/0.15 switch runs subthreshold (2.2 uS
       at 0.9 V), which by arithmetic leaves 29 to 40 degrees of phase margin (review run and arithmetic).
     - minor
     - The loop is a single stage with S2 as its output; its phase margin and its settling within the phase
       are printed and held by rows.
     - ``zcd_offset`` (zcd_az_pm_deg at least 45 degrees, zcd_az_settle_ns).
   * - O6
     - The header was unsized and sits on the edge that starts the fine ramp: a 6/0.15 header delayed Z's fall
       after the kick by 0.15 to 0.26 ns (review runs).
     - minor
     - The header is now in the small threshold inverter, whose output drives only the buffer.
     - ``zcd_offset`` (zcd_fall_delay_ns).
   * - O7
     - The trim step per uA at the input was 1.18 mV with the stage's wiring, not the 0.64 mV that the
       proposal's arithmetic took, so legs sized by that arithmetic would give steps of about 2.9 mV. The
       window that keeps every step within 1.5 mV and still covers three sigma was 0.52 to 0.98 uA of leg
       current a code (review stage decks with lumped wiring, no mismatch).
     - major
     - The legs stay as they were, about 0.88 uA a code at tt, and the step is read on the extracted stage.
     - ``make monte-carlo`` (step_mv at every corner, on the extracted stage).
   * - O8
     - The stage bench's step is the average over fifteen codes; the first step is 1.14 to 1.23 times the
       average (review stage decks).
     - major
     - The Monte Carlo page gives the step from codes 0000 and 1111, so the average over fifteen codes. The
       first-step ratio is kept in this row and is not on that page.
     - ``make monte-carlo``.
   * - O9
     - With one half trimmed, the gain's upper sub-range at code 1111 rose by 0.85% against the differential
       trim (review stage deck at tt, lumped wiring).
     - serious
     - ``signoff sim signoff/vinca.toml gain1 --corner tt --schematic`` on commit 06cc5f2's circuits with the
       one-half trim against the same without it: 1.9646 to 1.9776 against 1.9650 to 1.9761, the same within
       0.1%. The extracted stage is judged by the gain rows.
     - ``gain1`` at every corner (s1_gain_min, s1_gain_max, gain_error).
   * - O10
     - Found after the design, on the extracted stage: the second stage's output swings from rail to rail under
       the preset's and the kick's overdrive, and on the drawn wiring (S2 23 fF, D2A 17 fF) it takes about 3 ns
       to come back to the trip. The coarse overshoot then reaches the kick in the half whose output ends low,
       and Z never falls after the kick (gain1 at tt on commit 3ac8a42: 21 phase faults, the gain withheld;
       on the drawing of commit b05c933, with S2 at 18 fF: no fault, overshoot 76.9 mV against an 81.3 mV
       kick).
     - serious
     - Open (design failure note "ZCD slow to recover from overdrive on the drawn wiring", four attempts). The
       ZCD bench now carries the extracted wiring of every inner node and takes its current from the bias
       block, so its delay rows speak for the drawn ZCD, and they are missed (2.2 to 3.0 ns against 1.3 ns).
       No change of sizes at equal power gained more than a few percent, so the transfer phase is to be
       budgeted around it.
     - ``zcd_offset`` and ``zcd_transfer``; ``gain1``, ``codes``, ``cm3`` and the phase-fault rows, on the
       pending list.

Findings on the drawn stage
---------------------------

The review of the drawn first stage (commit 06cc5f2, every converter bench on the extracted first stage)
numbered its findings D1 to D13, and the rows below keep those numbers. D3, D5 to D8, D10, D11 and D13 are not
fixed yet, and the rows they bear on stand on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 36 60

   * - #
     - Fix
     - Run that shows it
   * - D1
     - Both ZCD stages store their offsets (ZCD offset storage, design notes).
     - ``signoff sim signoff/vinca.toml zcd_offset`` at tt, ss_cold and ff_hot (schematic ZCD, three draws):
       the residual offset at X is within -1.04 to +0.38 mV on commit 3ac8a42's ZCD. ``make monte-carlo``
       (Monte Carlo page of the first stage, extracted stage 1, final drawing): over 30 draws the pre-trim
       offset has 1.88, 2.24 and 1.98 mV of sigma at tt, ss_cold and ff_hot, against 11.83 mV at tt on the
       stage of commit 06cc5f2 (``signoff sim sweeps/monte_carlo.toml s1_offset --corner tt --samples 30
       --seed 7`` at that commit's circuits and drawing, run before the ZCD was changed).
   * - D2
     - The trim moves I2 of the P half alone, on the legs it had.
     - Monte Carlo page (``make monte-carlo`` on a clean clone of commit 65134c1, whose circuits and drawing are
       those of commit b05c933): all 90 draws end within -1.81 to +2.58 mV after the code found at 1.8 V and
       27 C is held at the corner, with codes 0001 to 1011, so no search ends at 0000 or 1111. The step is
       0.54 to 1.22 mV a code. On the drawing of commit 3ac8a42 one draw at tt faulted at zero input and
       ended at 1111 and +28.9 mV; on the final drawing it ends at code 0100 and +0.39 mV at tt. With the real
       stage-2 and stage-3 loads (``make monte-carlo`` on a clean clone of commit ce11f1f) the 90 draws end
       within -1.02 to +2.19 mV with codes 0001 to 1011, and at ss_cold 12 draws lose one transfer.
   * - D4
     - The kick-margin rows subtract the ZCD's fall bound (zcd_fall_overdrive, 5 mV) from the overdrive after
       the kick, and kick_turn rows hold the time from KICK to Z falling.
     - ``codes`` and ``offset`` in the sign-off run (kick_excess, kick_od_mv and kick_turn_ns); the misses
       stand on the pending list with O10.
   * - D9
     - ``signoff/mdac_cmff.toml`` takes the converter's option line.
     - ``signoff run signoff/mdac_cmff.toml`` (gain1 under the same options as in ``signoff/vinca.toml``).
   * - D12
     - The wake-up is measured (samples before the first right code that stays right, input at the centre of
       code 40): ``signoff sim sweeps/wakeup.toml wakeup --corner tt,ss_cold,ff_hot`` gave 1, 3 and 1 on
       commit 06cc5f2's circuits, and 1, 3 and 1 again on the final drawing (a clean clone of commit 65134c1,
       whose circuits and drawing are those of commit b05c933). ``make demo`` starts its inputs at sample 2,
       after the wake-up at tt. The demo's low codes are not a
       wake-up effect: the same bench with its input at the centre of code 8 read 7 in every one of its twelve
       samples at tt on commit 06cc5f2, so it is a steady error of one LSB at that input with the trim at 1000.
     - ``benches/wakeup.sp``; ``make demo``.

Reading of the benches, tester and documents
--------------------------------------------

On commit 17d0db9 three readers who had not written the parts went through the tester and its tests, the
circuits and benches, and the documents, and showed each fault with a run or a synthetic case. The faults
in the documents (figures without their run, pages cited by file name, a transistor count and comparator
shifts that the files contradicted) were corrected in place. The others:

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - Failing case
     - Fix
     - Run that shows it
   * - H1
     - ``make demo`` on a fresh clone stopped at once: the converter benches simulate the extracted first
       stage, and the target did not draw it.
     - ``demo`` depends on ``layout``.
     - ``make demo`` on a fresh clone of commit 7802433: every code equal to its ideal value, 5.7 minutes.
   * - H2
     - The transfer checks could read a kick or an overshoot from another transfer, postrun accepted a probe
       file cut short, and a NaN supply passed (design failure note "Transfer checks that read another
       transfer or a short file").
     - Searches bounded by the window, ``--until`` on postrun, NaN-safe comparisons.
     - ``tests/test_waves.py``, ``tests/test_postrun.py``, ``tests/test_converter.py``.
   * - H3
     - Deck measurements passed without their event: the ZCD's fall overdrive with Z stuck low, a reversed
       auto-zero loop at 246 degrees, averages over a transient that stopped early (design failure note
       "Deck measurements that passed without their event").
     - Each measure checks its event, and every deck that signoff runs has known-answer tests.
     - ``tests/test_deck_*.py``; every figure of those decks at tt unchanged on the real circuits.
   * - H4
     - The stability bench's DC loop gain was 11 dB low at ss_cold (design failure note "Ramp-reference loop
       gain read off the closed loop").
     - Tian probe at a copy of the SENSE device.
     - ``signoff sim signoff/vinca.toml stability`` and ``signoff sim sweeps/crossed.toml stability``.
   * - H5
     - The start-up bench skipped stage 3's ramp current for a reason the netlist no longer had, and both bias
       benches loaded the block with small diodes instead of the stages' own pins.
     - Every ramp and ZCD current is measured, on the pins of ``spice/mdac_cmff.spice``.
     - ``signoff sim signoff/vinca.toml startup``: 7.33 uA at ss_cold against 7.30 uA before.
   * - H6
     - Ideal capacitors stood in for stage 2's sub-ADC, stage 3's input and the references' decoupling, and
       gain1 stopped at +-0.7 V of residue (design failure note "First stage loaded by ideal capacitors").
     - Real stage 2, ``stage4_load`` and sub-ADC, decoupling in the macro, +-0.8 V.
     - ``gain1`` at every corner.
   * - H7
     - bias and ladder, not drawn, carried no wire estimate, nor did the macro's bias and reference lines.
     - ``Cw_`` estimates on their long nets.
     - Every bench that includes them.
   * - H8
     - The hand deck ``benches/mdac_tran.sp`` took ideal 10 uA currents and fixed tt models.
     - It takes the bias block and signoff's corner header.
     - Hand runs at tt and ss_cold.
