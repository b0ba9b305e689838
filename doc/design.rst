Design notes
============

This page explains where the circuits differ from the plan and why. Figures that name no run come from the
block decks (``benches/mdac_tran.sp``, ``benches/strongarm_cm.sp`` and the bias benches) run in ngspice on the
schematic while the block was designed. Those runs were not recorded with their commit, so such figures describe
the design choice and are not sign-off figures. The plan's operation holds: each half of a
stage samples onto C1 = C1a + C1b (4 Cu, Cu = 50 fF cap_mim_m3_1) with C2 = 2 Cu reset, then transfers with a
preset, a coarse ramp I1 and a fine ramp I2, each stopped by a ZCD edge. The CMFF node Y of a half settles to
(5/3) VCM - (2/3) Vin_cm less the kick K, and the first ZCD edge returns it to V_cmff.

Switching the sources
---------------------

The cascode of each ramp source is its switch, so no series device eats the fine source's 0.2 V of headroom at
1.62 V. A single static gate driven by a rising Z cannot pull a PMOS gate up, so the ZCD's threshold inverter
output ZB drives the cascode-gate drivers directly, one gate from the ZCD. Z is ZB inverted. EN1 and EN2 are
full-swing NOR gates of Z that set the edge-counting latches and serve as probes. I1's cascode is a standard PMOS
24/0.5 driven between 0 and VDD. I2's is a standard PMOS 16/0.5 driven between VCAS and VDD. Standard-Vt cascodes
are used because an lvt cascode at zero gate drive leaks into the floating output (0.6 uA at ff_hot).

The "flip-flops" of the plan are three set-reset latches (KICK, ARM and DONE), all reset by the preset, and a
fourth, READY, that is set once Z has been low after the preset and gates the kick latch's set input. Without it
a Z still high from the auto-zero when the preset ended counted as the first edge (design failure note "Transfer
phase too short on the extracted first stage"). Only the ZB edge is in the switch-off path. EN2 takes KICK through its own inverter. Taken from the latch's other output,
KICKB, it glitched for 7 to 17 ps when Z entered a transfer high, because KICKB falls before KICK rises.

Switches at VCM
---------------

The standard PMOS of the PDK has a threshold near 1.0 V (0.7 to 0.9 V at L = 0.15), so it is off at mid-rail at
1.62 V and -40 C. Every switch that passes a level near VCM is lvt: the input and DAC TGs and the comparator tap and
signal switches. The resets are the exception. The X and Y resets carry the previous stage's ramp current into
VCM, and with the gate at VDD and the source at VCM an lvt NMOS has only 0.72 V of gate drive at 1.62 V. At ss
and -40 C a 40/0.15 lvt reset was subthreshold (117 kohm with X at 1.0 V), so the load's X rose about 290 mV
during the previous stage's coarse ramp, the residue drooped after the second edge, and the trim was cancelled.
The X, Y and C2 bottom-plate (W) resets are therefore native thick-oxide NMOS (nfet_03v3_nvt 10/0.5, and 4/0.5
for W), about 200 ohm at ss_cold and flat over 0.8 to 1.0 V. They have no PMOS, which leaked 1.2 uA at ff_hot.
The native devices need their own implant and spacing in the layout.

ZCD offset storage
------------------

The ZCD is a two-stage preamplifier with a threshold inverter, and both stages store their offsets while the
stage samples (AZ = PHSE). The first stage's output offset sits on CCA and CCB as before. The second stage is a
4/0.18 lvt pair with a 1.5/0.35 lvt mirror whose diode is on the A side, so its output S2 falls when X rises.
During the auto-zero G2B is tied to S2, which closes the second stage in unity feedback, and G2A is tied to REF.
REF is the output of a copy of the threshold inverter with its input tied to its output, so S2 settles at the
inverter's own trip point with the second stage's offset on CCB. When AZ opens, both stages sit in their
high-gain region and the inverter is exactly at its threshold, at every corner and supply. The copy's trip
follows the supply (about 0.85, 0.96 and 1.08 V at ss_cold, tt and ff_hot), and the second stage's pair keeps
its tail in saturation down to 0.85 V of input common mode.

The threshold inverter and its copy are both 1/0.42 lvt PMOS over 0.42/0.42 NMOS, with an always-on 1/0.15
header and a switched 1/0.15 footer each. The inverter's footer is off during the auto-zero, so it draws nothing
while S2 sits at its trip and holds T high (Z high, as the phase control expects from the sampling phase). The
copy's footer is on only during the auto-zero, so the copy draws current only then. Their series devices match,
so the two trips match (design failure note "Extra Z edge at the start of a transfer"). The threshold inverter drives only a 1.5/0.15 buffer, which drives
ZB and its 32 fF of drawn wiring, and the Z inverter after it. The small inverter keeps its kick-back onto S2
small, which had given about 8 mV of apparent hysteresis when the inverter drove ZB directly, and it removes ZB's
load from the loop delay (design failure note "Second-stage offset storage alone left the falling edge stuck").

``benches/zcd_offset.sp`` runs the ZCD alone on the schematic with X and Y behind 50 ohm and 320 fF, every
inner node and ZB and Z loaded with the drawn stage's extracted wiring, and its current taken from the bias
block. It gives the offset left after the auto-zero, the rising and falling thresholds after a 65 mV coarse
overshoot, the smallest overdrive after a kick step for which Z falls within 5 ns, the delay from X crossing Y to
ZB falling on a 26 mV/ns ramp, the settling of the auto-zero loop within its phase, and the loop's phase margin
from a Tian probe on a copy held in auto-zero. Project rows hold each of these at every corner. With the wiring,
the delay rows are missed: the drawn ZCD takes 2.2 to 3.0 ns where the bare schematic took 1.1 to 1.2 ns
(``signoff sim signoff/vinca.toml zcd_offset`` at the three corners, schematic ZCD with the extracted wiring), because
the second stage slews S2 and D2A from the rail after each overdrive (design failure note "ZCD slow to recover
from overdrive on the drawn wiring"). ``benches/zcd_transfer.sp`` replays the largest transfer at ss_cold with
fixed times and prints the delay of the coarse edge, of the fall after the kick and of the fine edge, for the
phase budget. ``signoff run`` draws the bench's mismatch samples at tt. With samples at ss_cold (``signoff sim
signoff/vinca.toml zcd_offset --corner ss_cold``) one draw took 35 ns of the 48 ns auto-zero to settle within
10 uV, because the loop's unity-gain frequency falls to about 190 MHz on 7.7 uA, against 22.8 ns for another
draw and 12.8 ns at most at tt.

Trim and offset
---------------

The production trim sets the fine current I2 of the P half of the first stage, as the specification describes.
The P half's source takes TRIM[3:0] on binary legs of 8, 4, 2 and 1 uA (nominal widths; the legs give about
0.88 uA a code at tt, because the mirror runs at a lower drain voltage than the reference) on its 12 uA base. The
N half's source is the same circuit with its trim inputs tied to code 1000, so both halves run at the same
current at the mid code and a code step moves the P half's overshoot alone. A higher code gives the P half a
larger overshoot and a higher residue at zero input, so it raises the output code, which the tester's trim
search relies on. The step moves the residue common mode by half a step, which the next stage's CMFF removes.

Until the ZCD stored its second stage's offset, the trim acted on both halves, the N half on the complementary
code, with a 0.5 uA leg to centre code 1000, because the random offset (8.1 mV sd over 30 draws at tt on ``benches/s1_offset.sp`` with the schematic stage of commit 06cc5f2, from
the review of the drawn first stage, "Offset and trim") was
about twice what one half could trim. With both ZCD stages stored the offset before trim is small enough for
one half (Monte Carlo page of the first stage).

``benches/s1_offset.sp`` runs stage 1, loaded by stage 2 and fed by the bias block, at zero input. At the
corner it reads the residue at codes 1000, 0000 and 1111, then moves to 1.8 V and 27 C, runs the production
sign search (MSB first, a trial code kept while its residue is below zero), and comes back to the corner with
the code found. Each transient starts from its operating point and reads the residue at the end of the third
transfer. ``make monte-carlo`` runs it on 30 mismatch draws at tt, ss_cold and ff_hot on the extracted first
stage, and its page gives the offsets before and after trim, the codes and the step at every corner.

Stage 3 current
---------------

Nothing follows stage 3 yet, so its own overshoot sets the third-stage residue common mode. The first cut ran
stage 3 at 0.6 of the ramp current to keep that overshoot small. At ss_cold, with resistors and capacitors high,
its ramps were then about 25% slow on top of the scaling and it ran out of its 48 ns phase in every transfer
(15 phase faults in each ss_cold cm3 run). Stage 3 now runs at the full current, like stages 1 and 2. The
overshoot this adds to the third-stage common mode fitted within the residue_cm rows on the schematic (0.930 to
0.933 V at ss_cold and input common mode 0.8 V, commit 0e956b8). On the extracted first stage residue_cm_high is missed, for the cause that
the open-items list gives.

Stage 4 load
------------

``stage4_load`` puts on stage 3's outputs what a fourth stage will: per input, the four 4/8 lvt TGs of C1a, C1b
and both CMFF halves lumped into one 16/32 TG, 400 fF of MIM units, and a 20/0.5 native top-plate reset (the
X and Y resets of one half lumped). Stage 3 thus sees the CE of stages 1 and 2.

Ladder
------

The plan asked for tap decoupling that the comparators' tap sampling kicks by well under 1 mV. That needs
nanofarads. Large capacitors on a 16 kohm string settle too slowly (22 ns for 2 pF a tap). The ladder is
2 kohm a step (50 uA from the references) with 0.5 pF a tap. The kick when the comparator capacitors reconnect
is tens of millivolts and settles within a few nanoseconds, long before the comparators decide.

Comparators
-----------

Each comparator samples its tap, then its signal, on 60 fF capacitors, so the latch compares
(VINP - TP) with (VINN - TN) at a gate common mode near VCM. The signal switches open one and two gates after the
phase ends, the latch fires at three gates, and an SR latch holds the result. The taps reconnect only once the
latch has been reset with its gates held at VCM. A small latch armed by tracking keeps the fire gate from firing
in the gap before tracking.

Simulation of the whole converter
---------------------------------

The converter has 1,725 transistors (1,605 at commit 0e956b8, where the CPU time page measured its cost).
Device evaluation dominates its transient, so the sign-off option line
selects KLU, trapezoidal integration, abstol 1e-10 A and vntol 10 uV. The XSPICE bridges of the co-simulated logic
make ngspice drop trtol to 1, and ``xtrtol=7`` gives it back. The converter benches take a 0.2 ns maximum step,
because a longer one lets ngspice step across a whole ZCD event. Each transient of the tester runs in its own
ngspice process, because the Icarus co-simulation cannot start a second analysis in one process. Loading the deck
takes 6 to 8 s with signoff's start-up lines, so that costs little. A 100 ns cycle costs about 37 to 46 s of CPU
time on a loaded machine (schematic, commit 0e956b8), and the CPU time page gives the cost of every bench.

Layout of the first stage
-------------------------

``layout/mdac_cmff.tcl`` draws mdac_cmff in Magic from the PDK's PCells, and ``make layout`` runs it into
``build/layout/mdac_cmff.gds`` in about 10 s. Every transistor is a single-finger PCell with its own guard ring,
and a device wider than 5 um is drawn as equal parallel fingers. The cell is flat. The devices of both halves and
of the centre column stand in eleven rows that run across the whole cell, and each terminal rises on a stub
(metal2 from source, drain and ring, metal4 from gate and capacitor plates) into the routing channel above its
row. There a net gets a metal3 track only as long as its pins need, and nets whose tracks do not overlap share a
track (0.8 um pitch). A net that reaches several rows joins its tracks with one vertical metal4 strap, placed among
its own pins where it clears every gate stub, capacitor and other strap. X, Y, the ZCD's inner nodes and the bias
lines keep the tracks beside them free, and a clock has only supplies beside it. Their straps keep 2 um from other
straps where there is room.

The capacitor array forms the centre column, with the P half to its right and the N half, in mirrored order, to
its left. In each half the ZCD row starts with the input pair next to the array and ends with the output
inverters, right below the gates that Z and ZB drive in the next row, and the cascode-gate drivers stand in the
two rows below the cascodes they drive. The rows, from the bottom:

.. list-table::
   :header-rows: 1

   * - row
     - each half
     - centre
   * - 1
     - input, DAC, transfer and reset switches
     - phase buffers
   * - 2
     - CMFF input and transfer switches
     - DAC selects
   * - 3
     - X and Y resets, Cb, Ck
     - dummy row of the array
   * - 4
     - ZCD, from its input pair through the threshold inverter and the buffers out to Z, then the trip copy
     - array
   * - 5
     - phase control: the gates on Z and ZB, the ready latch, the enables and the cascode-gate drivers
     - array
   * - 6
     - phase control: the kick and done latches, the cascode-gate pull-ups, and the CMFF's kick switches
     - dummy row of the array
   * - 7
     - cascodes, trim switches and trim inverters of the ramp sources
     -
   * - 8
     - phase control: transfer delay and arm latch
     - bias mirrors
   * - 9
     - transfer delay resistor and capacitor
     -
   * - 10
     - fine and trim current sources, VCAS decoupling
     -
   * - 11
     - coarse current source
     -

The capacitor array holds 48 units of 4.85 um in four rows of twelve, listed from the top (lower case is the P
half, upper case the N half, d a dummy):

.. code-block:: text

   d d d d d d d d d d d d
   d A B W S N n s w b a d
   d N S W B A a b w s n d
   d d d d d d d d d d d d

a and b are the units of C1a and C1b, w of C2, s and n of the CMFF's Cs to SP and SN. Each half's ten units form
a 2 x 5 block in which each pair of like units is point-symmetric about the block's centre, so C1a, C1b, C2 and
both Cs of a half share one centroid. The N block mirrors the P block about the array's centre line. The 28 dummies
have both plates on VSS, and LVS drops them as shorted dummies. Cb and Ck of each CMFF have their own sizes and sit
in row 3 of their half. The ZCD input pairs and its second-stage pairs are drawn as ABBA fingers.

The cell measures 389.3 x 265.3 um (102,700 um\ :sup:`2`). It was 371.4 x 272.5 um before the ZCD stored its
second stage's offset and the trim moved to one half, and 311.1 x 271.7 um before the ZCD, the kick path and the
coarse source were widened and the ready latch was added (design failure note "Transfer phase too short on the
extracted first stage"). In the ZCD row the threshold inverter stands right after the second stage's mirror and
the buffers after it, so S2, T and ZB stay short; the trip copy stands last, since REF matters only during the
auto-zero. G2A and G2B float on CCA and CCB through the whole transfer, so they run as a pair of equal tracks
with a VSS shield on each side, their switches and capacitors stand in mirrored order with matching stubs, and
the N half is drawn as a true mirror of the P half, with nets used by both halves getting two mirrored straps
(design failure note "Systematic offset from the ZCD's floating gates"). The ZCD's loop nodes (O1A, O1B, S2, D2A,
T) take the lowest tracks, so their stubs stay short. ``signoff run signoff/mdac_cmff.toml --only drc,lvs,pex`` on
the tree of commit b05c933 passes DRC (the PDK's KLayout deck and Magic's rules, zero errors), LVS (378 devices and
20 ports) and extraction (5,371 fF of wiring). The script prints three straps (VCM, PHTE and PHTB) placed without the 2 um
clearance and one strap of PHTB within 4 um of the G2 pair. The
planted fault ``tests/faults/layout_c1_unit_swapped.patch`` turns one C1a unit of the P half into a C1b unit, and
LVS catches it.

The extracted wiring of that extraction (capacitance to all other nets) is well above the schematic's old estimates of 5
fF on X and Y, 2 fF on the ZCD's nodes and 10 fF on a clock. Both halves carry the same figures:

.. list-table::
   :header-rows: 1

   * - net
     - each half
   * - X, Y
     - 49 and 48 fF
   * - ZCD inner nodes (O1A, O1B, G2A, G2B, D2A)
     - 14 to 21 fF
   * - S2, T
     - 18 and 6 fF
   * - REF, the trip copy's output
     - 24 fF
   * - ZCD tails (TAIL1, TAIL2)
     - 29 and 26 fF
   * - Z, ZB
     - 25 and 32 fF
   * - CG1, CG2
     - 37 and 30 fF
   * - KICK
     - 54 fF

The shared clocks carry PHSE 265 fF, PHSD 105 fF, PHSDB 133 fF, PHTE 165 fF and PHTB 172 fF, more than before
because of the mirrored straps. About 18 to 20 fF
of X lies between its tracks and the bottom plates of its own C1a, C1b and C2 units, and about 13 fF of Y between
its tracks and SP and SN. Y and KN share 3.8 fF in each half, in parallel with Ck. That part is in parallel with the capacitors and loads neither node. Most of the rest is
the guard ring and stubs of each single-finger device, which only a drawing with shared diffusion and tap rows
would remove.

``benches/mdac_tran.sp`` on the extracted netlist of commit 5637aa3 (hand runs in ngspice with the ideal 10 uA
bias currents and typical resistors and capacitors that the deck had then): at tt two ZCD edges in each half in every one of the 7
transfers, a residue error of -16 to -7 mV, an output common mode of 0.904 to 0.918 V, coarse overshoots of 49 to
64 mV, kicks of 81 to 84 mV, a loop delay of 2.5 ns (3.2 ns at commit 31fd93f, 1.2 ns on the schematic) and the
last second edge at 34.4 ns of the 48 ns phase. With ss models at 1.62 V and -40 C: no phase fault, the last
second edge at 42.5 ns. With ff models at 1.98 V and 125 C: two transfers in which one half's ZCD sticks after
the kick (design failure note "Transfer phase too short on the extracted first stage").

Every converter bench and gain1 simulate the extracted netlist (capacitance only). At ss_cold, with resistors and
capacitors high and the bias block's currents, the largest transfers still run out of the phase, and at ff_hot the
ZCD sticks in transfers with a small output; those rows stand on the pending list.
