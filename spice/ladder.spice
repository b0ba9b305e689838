* ladder: comparator taps between the references

.subckt ladder VDD VSS VREFP VREFN T06 T07 T08 T09 T10 T11 T12

* string
* 1/5: 2 kohm a step, 50 uA from the references
XR1 VREFN T06 VSS sky130_fd_pr__res_high_po w=1 l=5
XR2 T06 T07 VSS sky130_fd_pr__res_high_po w=1 l=5
XR3 T07 T08 VSS sky130_fd_pr__res_high_po w=1 l=5
XR4 T08 T09 VSS sky130_fd_pr__res_high_po w=1 l=5
XR5 T09 T10 VSS sky130_fd_pr__res_high_po w=1 l=5
XR6 T10 T11 VSS sky130_fd_pr__res_high_po w=1 l=5
XR7 T11 T12 VSS sky130_fd_pr__res_high_po w=1 l=5
XR8 T12 VREFP VSS sky130_fd_pr__res_high_po w=1 l=5

* tap decoupling
* 16/16: 0.5 pF, small enough that the whole string settles (slowest mode about 6 ns) within a phase
XC06 T06 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC07 T07 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC08 T08 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC09 T09 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC10 T10 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC11 T11 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC12 T12 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* wire estimates at 0.2 fF/um, 20 um from each string node to its capacitor
Cw_t06 T06 VSS 4f
Cw_t07 T07 VSS 4f
Cw_t08 T08 VSS 4f
Cw_t09 T09 VSS 4f
Cw_t10 T10 VSS 4f
Cw_t11 T11 VSS 4f
Cw_t12 T12 VSS 4f

.ends ladder
