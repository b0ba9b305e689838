First-stage gain below 1.98 at tt and ff_hot (open)
====================================================

Symptom: ``signoff sim signoff/vinca.toml gain1 --corner C --schematic`` (schematic, every counted transfer after a
full-scale residue of the opposite sign) gave:

=========  ================  ================  ==============  ==============
corner     gain_min          gain_max          gain_error_pct  phase_faults
=========  ================  ================  ==============  ==============
tt         1.9535            1.9738            2.32            0
ss_cold    (1.978)           (1.994)           (1.10)          7
ff_hot     1.9128            1.9379            4.36            0
=========  ================  ================  ==============  ==============

At ss_cold the bench withheld the gain for its phase faults, so the bracketed figures are the same arithmetic on the
residues it printed. In the two faults traced, Z pulses inside the preset delay in the half whose X starts about
250 mV below Y, and the transfer still reaches the expected residue. Fitted over the six full-scale points of code
1000, the part of the error that follows the residue is -1.34% at tt, -2.8% at ff_hot and -0.7% at ss_cold, and the
part that follows the input -0.4%, -0.9% and 0%.

Cause: the overshoot after the second edge depends on the output level. At tt the fine ramp runs at 32.2 mV/ns with
the output near 0.55 V and at 25.8 mV/ns near 1.25 V, and the overshoot is 38.5 to 43.3 mV low and 31.8 to 33.7 mV
high (``benches/gain1.sp`` at tt with the fine source's nodes saved). The reason is not the fine source's DC output
resistance (``benches/fine_dc.sp`` gives 3.3 Mohm at 0.9 V and 2.0 Mohm at 1.28 V at tt, and I2 changes by 1.1% from
0.6 to 1.28 V at tt) but its load capacitance. In ``benches/load_cv.sp`` stage 2 in sampling loads a stage-1 output
with 506 fF at 0.5 V and 597 fF from 1.0 V up (554 and 649 fF once its sub-ADC was real, design failure note
"First stage loaded by ideal capacitors"), because the channels of its input and CMFF TGs' PMOS (8/0.35 lvt)
turn on as the output rises. On copies of the circuit at tt, with the first eight transfers of gain1:

======================================================  ======================  ========================
change                                                  fine slope, low/high    full-scale residues
======================================================  ======================  ========================
none                                                    32.2/25.8 mV/ns         -0.6846, +0.6909 V
fine cascode 32/1 (Ro about twice)                      19.6/17.1 mV/ns         -0.6896, +0.6939 V
stage 2's input and CMFF PMOS halved (4/0.35)           32.8/28.3 mV/ns         -0.6819, +0.6905 V
======================================================  ======================  ========================

Neither removes the compression at tt, and the longer cascode also lowers I2 by 8% and runs the ramp 40% slower. The
fine slope falls with the output level at every corner (21.6/17.8 mV/ns at ss_cold, 43.5/36.5 mV/ns at ff_hot).

At ff_hot a second cause adds to it. The preset pulls X of the half that will end high down to 0.34 to 0.45 V, where
the native X reset leaks from VCM with its gate at 0 V: 113 nA at 0.55 V and 3.4 uA at 0.4 V at ff_hot, against
17 nA at 0.4 V at tt and 22 pA at ss_cold (DC sweep of one 10/0.5 nfet_03v3_nvt). Over the X waveform of gain1's
first transfers that is 1.1 to 1.4 fC in the high halves, 12 to 15 mV at the output through C2, and those halves
crossed Y with the output 15 to 30 mV below its ideal level.

Fix: open. The X reset needs a device that conducts at ss_cold and still blocks with X well below VCM at ff_hot, or
the preset must not pull X that far. gain1 now measures each sub-range over the whole residue range with forced
decisions and takes its currents from the bias block.
