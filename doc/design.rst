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

The "flip-flops" of the plan are three set-reset latches (KICK, ARM and DONE), all reset by the preset. Only the
ZB edge is in the switch-off path. EN2 takes KICK through its own inverter. Taken from the latch's other output,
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

Stage 3 current
---------------

Nothing follows stage 3 yet, so its own overshoot sets the third-stage residue common mode. The first cut ran
stage 3 at 0.6 of the ramp current to keep that overshoot small. At ss_cold, with resistors and capacitors high,
its ramps were then about 25% slow on top of the scaling and it ran out of its 48 ns phase in every transfer
(15 phase faults in each ss_cold cm3 run). Stage 3 now runs at the full current, like stages 1 and 2. The
overshoot this adds to the third-stage common mode fits within the residue_cm rows (see the results table).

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

The converter has about 1,600 transistors. Device evaluation dominates its transient, so the sign-off option line
selects KLU, trapezoidal integration, abstol 1e-10 A and vntol 10 uV. The XSPICE bridges of the co-simulated logic
force trtol to 1. Each transient of the tester runs in its own ngspice process, because the Icarus co-simulation
cannot start a second analysis in one process.
