First-stage gain below 1.98 at tt and ff_hot (open)
====================================================

Symptom: ``signoff sim signoff/vinca.toml gain1 --corner C --schematic`` (schematic, every counted transfer after
a full-scale residue of the opposite sign) gave:

=========  ================  ================  ==============  ==============
corner     gain_min          gain_max          gain_error_pct  phase_faults
=========  ================  ================  ==============  ==============
tt         1.9535            1.9738            2.32            0
ss_cold    (1.978)           (1.994)           (1.10)          7
ff_hot     1.9128            1.9379            4.36            0
=========  ================  ================  ==============  ==============

At ss_cold the bench withheld the gain because of the phase faults, and the figures in brackets are the same
arithmetic applied to the residues it printed. In the two faults that were traced (the first eight transfers
rerun with internal nodes saved), Z pulses from 1.5 to 2.3 ns into the transfer, inside the preset delay of about
2.5 ns, in the half whose X starts about 250 mV below Y. The transfer then makes its two edges and reaches the
expected residue. The faults fall on transfers 2, 5, 8, 14, 17, 20 and 23, six of them the inputs of -0.05 and
+0.05 V with the outer DAC levels, which the earlier input list did not have.

The residue error splits into a part that follows the residue and a part that follows the input. Fitted over the
six full-scale points of code 1000, the residue part is -1.34% at tt, -2.8% at ff_hot and -0.7% at ss_cold, and
the input part -0.4%, -0.9% and 0%.

Cause, as far as it was traced: the overshoot after the second edge depends on the output level. At tt the fine
ramp runs at 32.2 mV/ns with the output near 0.55 V and at 25.8 mV/ns near 1.25 V, and the overshoot is 38.5 to
43.3 mV low and 31.8 to 33.7 mV high (``benches/gain1.sp`` at tt with the fine source's nodes saved). The fine
source's DC output resistance is not the main reason. ``benches/fine_dc.sp`` gives 3.3 Mohm at 0.9 V and 2.0
Mohm at 1.28 V at tt, and I2 changes by 1.1% from 0.6 to 1.28 V at tt, 1.9% at ss_cold (2.4% to 1.35 V) and
0.64% at ff_hot. The capacitance at the output changes instead. ``benches/load_cv.sp`` shows that stage 2 in
sampling loads a stage-1 output with 506 fF at 0.5 V, 580 fF at 0.8 V and 597 fF from 1.0 V up, because the
channels of its input and CMFF TGs' PMOS (8/0.35 lvt) turn on as the output rises. On copies of the circuit at
tt, with the first eight transfers of gain1:

======================================================  ======================  ========================
change                                                  fine slope, low/high    full-scale residues
======================================================  ======================  ========================
none                                                    32.2/25.8 mV/ns         -0.6846, +0.6909 V
fine cascode 32/1 (Ro about twice)                      19.6/17.1 mV/ns         -0.6896, +0.6939 V
stage 2's input and CMFF PMOS halved (4/0.35)           32.8/28.3 mV/ns         -0.6819, +0.6905 V
======================================================  ======================  ========================

The longer cascode also squeezes the mirror (0.118 V against 0.145 V) and lowers I2 by 8%, and its four times
larger gate kicks VCAS when the fine source starts, so the ramp runs 40% slower. Neither change removes the
compression at tt. The fine slope falls with the output level at every corner: 32.2/25.8 mV/ns at tt,
21.6/17.8 mV/ns at ss_cold and 43.5/36.5 mV/ns at ff_hot (output near 0.55 V / near 1.25 V).

At ff_hot a second cause adds to it. When a transfer starts, the preset pulls the output to ground and X of the
half that will end high dips to 0.34 to 0.45 V. The native X reset, with its gate at 0 V, then leaks from VCM
into X: 9 nA with X at 0.65 V, 113 nA at 0.55 V and 3.4 uA at 0.4 V at ff_hot, against 17 nA at 0.4 V at tt and
22 pA at ss_cold (DC sweep of one 10/0.5 nfet_03v3_nvt). Integrated over the X waveform of gain1's first
transfers, that is 1.1 to 1.4 fC in the high halves and none in the low ones, so 12 to 15 mV at the output
through C2. The high half of those transfers crossed Y with the output 15 to 30 mV below its ideal level.

Fix: open. The X reset needs a device that conducts at ss_cold and still blocks with X well below VCM at
ff_hot, or the preset must not pull X that far. gain1 now measures each sub-range over the whole residue range
with forced decisions, takes its currents from the bias block, and starts every counted transfer from a
full-scale residue of the opposite sign. A 0.2 ns maximum step moves the full-scale residues by up to 1.4 mV
against a 0.05 ns step.
