vinca datasheet
===============

vinca is a 6-bit, 10 MS/s pseudo-differential pipelined ADC hard macro on SKY130. Three 1.5-bit CBSC stages with
switched-capacitor CMFF feed a 3-bit StrongARM flash, and the correction logic forms the 6-bit word three PH1
cycles after each sample. Its main figure is the input-referred offset after a 4-bit trim of the first stage's
fine current.

Status: first cut, schematic only. No block is drawn yet, and the real-number model, the logic's own bench and
its OpenROAD flow are not built. Several binding rows are still missed (see Performance).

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
     - through 50 ohm, decoupled
   * - VREFP, VREFN
     - in
     - 1.3 V, 0.5 V
     - through 50 ohm; the ladder draws 50 uA and the ramp reference 10 uA
   * - PH1, PH2
     - in
     - logic
     - non-overlapping, 48 ns high, 2 ns gaps; stages 1 and 3 sample on PH1
   * - TRIM[3:0]
     - in
     - static logic
     - fine-current trim of stage 1's P half, mid code 1000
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

Performance
-----------

All figures are from the schematic, in one ``signoff run signoff/vinca.toml`` of commit 7a32b92 by ``.ci/run``
on a clean clone (58 minutes on 8 cores). Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives high), ff_hot (1.98 V,
125 C, passives low). Offset rows carry three mismatch samples at each corner.

.. list-table::
   :header-rows: 1

   * - parameter
     - limit
     - result
     - status
   * - offset after trim
     - within +-12 mV
     - -0.25 to 13.75 mV
     - missed at ss_cold sample 2
   * - offset before trim
     - reported
     - 4.75 to 24.25 mV
     -
   * - code error at 16 DC inputs, tt
     - 1 LSB
     - 0 LSB
     - met
   * - code error at 16 DC inputs, every corner
     - 1 LSB
     - 0 LSB at tt and ff_hot, 5 LSB at ss_cold
     - missed at ss_cold
   * - third-stage residue common mode
     - 0.84 to 0.96 V
     - 0.787 to 0.915 V
     - high side met, low side missed
   * - first-stage residue gain
     - 1.98 to 2.02
     - 1.951 to 1.991 at tt, 1.948 to 1.989 at ff_hot, 0.817 to 2.562 at ss_cold
     - missed
   * - power at 10 MS/s, tt
     - 1.5 mW
     - 0.953 mW (0.917 mW from VDD, the rest from the references)
     - met
   * - bias start-up, smallest reference current
     - 5 uA
     - 7.30 uA
     - met
   * - ramp-reference loop phase margin
     - 45 deg
     - 59.6 deg
     - met

The converter benches take a 0.2 ns maximum step, since a 1 ns step let ngspice step over whole ZCD events
(``doc/failures/mdac-09-lost-fine-phases.rst``). With it, tt and ff_hot convert every code exactly, and the
misses left are at ss_cold, where 15 to 64 transfers a converter run still lose their fine phase. The review of
the first cut (Circuit, R1 and R7) traced them with stage decks at ss_cold: the top-plate and bottom-plate resets
are weak NMOS switches in subthreshold at that corner, and stage 3's ramps run about 25% slow, so it runs out of
its phase. The same resets leave a memory of the previous residue in stage 1, which gives the gain of 0.817 and
2.562 at ss_cold. The gain of 1.95 at tt and ff_hot is the fine source's output resistance (R3). The trimmed
offset misses because the trim's range is smaller than the pre-trim offsets, which are all positive (R2 and R4).
Power excludes the correction logic, which draws nothing in d_cosim; its share is to be added from the routed
logic.
