vinca datasheet
===============

vinca is a 6-bit, 10 MS/s pseudo-differential pipelined ADC hard macro on SKY130. Three 1.5-bit CBSC stages with
switched-capacitor CMFF feed a 3-bit StrongARM flash, and the correction logic forms the 6-bit word three PH1
cycles after each sample. Its main figure is the input-referred offset after a 4-bit trim of the first stage's
fine current.

Status: the first stage is drawn (DRC clean, LVS match) and every converter run simulates its extracted netlist.
Both stages of every ZCD store their offsets, and the trim acts on the fine current of the first stage's P half.
The offset rows are met at every corner and sample, within the +-6 mV stretch limit too, and the codes are within
1 LSB at tt, and over a Monte Carlo of 30 draws at each corner the trimmed offset stays within -1.02 to +2.19 mV.
On the drawn stage the ZCD takes 2.2 to 3.0 ns to recover from overdrive (zcd_delay in the sign-off run, schematic
ZCD with the extracted wiring), so the largest transfers run out of
their phase at ss_cold, a half can stick after the kick at ff_hot, the residue common mode sits above its limit
and the residue gain misses 1% (see Performance). The real-number model, the logic's own bench and its OpenROAD flow are not built.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - notes
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - one supply
   * - VINP, VINN
     - in
     - 0.4 to 1.4 V
     - full scale 1.6 V differential (1 LSB = 25 mV), input common mode 0.8 to 1.0 V
   * - VCM
     - in
     - 0.9 V
     - through 50 ohm, 5.06 pF of MIM decoupling on chip
   * - VREFP, VREFN
     - in
     - 1.3 V, 0.5 V
     - through 50 ohm, 5.06 pF of MIM decoupling on chip each; the ladder draws 50 uA and the ramp reference
       10 uA
   * - PH1, PH2
     - in
     - logic
     - non-overlapping, 48 ns high, 2 ns gaps; stages 1 and 3 sample on PH1
   * - TRIM[3:0]
     - in
     - static logic
     - fine-current trim of stage 1's P half (I2), mid code 1000; a higher code raises the output code
   * - RST_N
     - in
     - logic
     - asynchronous reset of the correction logic
   * - D[5:0]
     - out
     - logic
     - registered on the PH1 rising edge three cycles after the sample; the 31 to 32 transition is at 0 V

The analog macro ``vinca_adc`` brings out the raw decisions (S1H, S1L, S2H, S2L, S3H, S3L and F1 to F7), and
``vinca_correct`` turns them into D.

Operation
---------

.. image:: plots/transfer.png

One transfer of stage 1's P half at tt (input common mode 0.8 V, from the cm3 run of the sign-off run of
commit 7a32b92, schematic). The
output is preset to ground for the first 3 ns while X settles below Y - K. The coarse source ramps X up until
the first ZCD edge near 10 ns, KICK returns Y to V_cmff, the fine source ramps X again, and the second edge near
19.5 ns stops it with X a few millivolts above Y. ``doc/plots/plot_transfer.py`` draws it from that run's probe
file.

Production trim
---------------

The trim moves the fine current I2 of stage 1's P half in 16 binary steps, and the N half's fine current stays at
the mid code. A higher code gives the P half a larger final overshoot, which raises the residue and so the output
code at zero input. The trim is found once for each part at 1.8 V and 27 C and then held over supply and
temperature:

1. Apply zero differential input at 0.9 V common mode and run the converter for a few cycles after power-up
   (see Wake-up).
2. Search TRIM[3:0] from the MSB down, two bits a step: for each step try the three codes that set the two bits
   under test above the bits already kept, read D three cycles later, and keep the largest trial code that
   still reads below 32.
3. Store the code in the part's trim fuses or register and apply it from then on.

This is the search that the offset and codes benches run (``tester/search.py``). The code ends at the largest
value whose output at zero input is below midscale, so the trimmed transition lies between 0 and one step above
0 V at the trim point. The Monte Carlo page of the first stage gives the step and the codes over mismatch.

Wake-up
-------

The converter needs a few cycles after the supply comes up before its codes are right. ``benches/wakeup.sp``
ramps the supply from 0 V through the package RC (about 20 ns to 99%) with PH1 and PH2 running and a DC input at
the centre of code 40, and counts the samples before the first right code that stays right. On the final drawing
of the first stage (``signoff sim sweeps/wakeup.toml wakeup --corner tt,ss_cold,ff_hot`` on a clean clone of commit
65134c1, whose circuits and drawing are those of commit b05c933) it gave 1, 3 and 1 samples at tt, ss_cold and
ff_hot, as on the circuits of commit 06cc5f2. Conversions from the fourth sample on are therefore settled at every
corner, and ``make demo`` (tt) starts its inputs at the third.

Performance
-----------

All figures are from one ``signoff run`` of both configurations of commit 011b650 (drawing of commit b05c933,
stage loads and decoupling of commit 011b650), made by ``.ci/run`` on a clean clone (8 cores). The first stage
is simulated from its extracted layout (capacitance only), every other block from its schematic. Corners: tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives high), ff_hot (1.98 V, 125 C, passives low). Offset rows carry
three mismatch samples at each corner.

.. list-table::
   :header-rows: 1

   * - parameter
     - limit
     - result
     - status
   * - offset after trim
     - within +-12 mV
     - -0.75 to +3.75 mV
     - met (within the +-6 mV stretch too)
   * - offset before trim
     - reported
     - -1.75 to +3.75 mV
     -
   * - code error at 16 DC inputs, tt
     - 1 LSB
     - 1 LSB
     - met
   * - code error at 16 DC inputs, every corner
     - 1 LSB
     - 1 LSB at tt and ff_hot, 2 LSB at ss_cold, at 0.9 V of input common mode
     - missed at ss_cold, and at ff_hot with 1.0 V of input common mode, where codes near the top of full scale
       fail
   * - third-stage residue common mode
     - 0.84 to 0.96 V
     - 1.023 to 1.0745 V
     - missed
   * - first-stage residue gain
     - 1.98 to 2.02
     - 1.9325 to 1.951 at tt over +-0.8 V of residue; no figure at ss_cold, where the largest transfers end after the phase, or at ff_hot,
       where a half sticks after the kick
     - missed
   * - power at 10 MS/s, tt
     - 1.5 mW
     - 1.478 mW (1.434 mW from VDD, the rest from the references)
     - met
   * - bias start-up, smallest reference current
     - 5 uA
     - 7.33 uA
     - met
   * - ramp-reference loop phase margin
     - 45 deg
     - 58.5 deg
     - met

The offset figures hold with the trim's codes between 0100 and 1100 at the held corners (ff_hot sample 2 ended
at 0100, -0.25 mV before trim and +3.75 mV after). The first stage's own Monte Carlo (page
"First-stage offset under mismatch", 30 draws at each of tt, ss_cold and ff_hot, extracted stage, written on
commit ce11f1f) gives 2.26 to 2.30 mV of sigma before trim, and -1.02 to +2.19 mV after the code found at 1.8 V
and 27 C is held at the corner, with codes 0001 to 1011. At ss_cold 12 of its 30 draws lost one transfer. The
slow recovery of the ZCD's second stage on its drawn wiring sets the common-mode and gain misses and the phase
faults (design failure note "ZCD slow to recover from overdrive on the drawn wiring"). Power excludes the
correction logic, which draws nothing in d_cosim. Its share is to be added from the routed logic.
