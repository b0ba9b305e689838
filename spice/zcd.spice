* Zero-crossing detector, both preamplifier stages auto-zeroed
.subckt zcd VDD VSS INP INN VCM VBN AZ Z ZB
* VCM has no device here since the trip reference took over its job. The port stays so that the
* stage and the layout keep their pin list.

* tails
* 12/1: 24 uA, 2.4 times the 5/1 reference diode. The drawn wiring (11 to 18 fF a node) made the
* first stage's pole the largest part of the loop delay at 16 uA.
XMT1 TAIL1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 15/1: 30 uA for the output slew
XMT2 TAIL2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* first stage
* 9/0.3 lvt: near weak inversion at 12 uA, works down to 0.77 V common mode at ss
XM1A O1A INP TAIL1 VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.3 ad=2.61 as=2.61 pd=18.58 ps=18.58
XM1B O1B INN TAIL1 VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.3 ad=2.61 as=2.61 pd=18.58 ps=18.58
* 1.2/0.5 lvt diodes: gain about 4 as at 8 uA, pole about 1.5 times faster into the same wiring
XM2A O1A O1A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM2B O1B O1B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98

* offset storage
* 40 fF: about two thirds of the first stage's swing reaches the second-stage gates
XCCA O1A G2A sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35
XCCB O1B G2B sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35
* During AZ, G2A takes the trip reference and G2B is tied to S2, so the second stage settles in unity
* feedback with S2 at the threshold inverter's trip and both stages' offsets on CCA and CCB.
* 1/0.15 lvt NMOS alone: still conducts at 0.85 V at ss_cold, and no PMOS leaks onto the floating
* gates at ff_hot
XSAN G2A AZ REF VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBN G2B AZ S2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage
* The mirror diode is on the A side, so S2 falls as INP rises and the buffer after the threshold
* inverter keeps Z high when INP is above INN.
* 4/0.18 lvt: its offset is stored now, so short for speed; 4 um keeps 0.13 V across the tail at
* ss_cold, where the input common mode follows the trip down to 0.85 V
XM3A D2A G2A TAIL2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3B S2 G2B TAIL2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1.5/0.35 lvt mirror: small S2 and D2A capacitance, and an output resistance low enough that S2
* follows a 1 mV/ns ramp within about 1 ns
XM4A D2A D2A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM4B S2 D2A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* trip reference, on during AZ only
* A copy of the threshold inverter with its input tied to its output. Each of the two carries an
* always-on header and a footer switched in opposite phases, so both see the same series resistance
* when they work.
* 1/0.42 lvt PMOS over 0.42/0.42 NMOS: trip 0.85, 0.96 and 1.08 V at ss_cold, tt and ff_hot, which
* keeps the second stage's tail in saturation; 3, 12 and 24 uA through the copy at those corners,
* for about half of each cycle
XM7H RP VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7P REF REF RP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.42 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7N REF REF RN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7F RN AZ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold inverter, off during AZ
* The footer cuts its crossbar current while S2 sits at the trip, and T is then held high, so Z is
* high through the auto-zero and falls in the preset. Held low, T rose at the start of every transfer
* in which X began above Y and gave Z an extra rising edge before the preset took X down.
XM5H HP VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5P T S2 HP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.42 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5N T S2 NF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5F NF AZB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum inverter for the footer
XM9N AZB AZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM9P AZB AZ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ZB buffer
* 1.5/1.5 into the gate drivers: ZB falls to switch the sources off and rises to let the fine source
* start after the kick. The threshold inverter sees only these two gates.
XM8N ZB T VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM8P ZB T VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 0.65/1.3: drives the edge-counting latches
XM6N Z ZB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM6P Z ZB VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends zcd
