* refcap: on-chip decoupling of VCM or a DAC reference
.subckt refcap TOP VSS
* 5 pF as four 25/25 units, since the kit's generator draws 30/30 at most. With the 50 ohm source
* off chip a switching step recovers with a 0.25 ns time constant.
XC1 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC3 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC4 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends refcap
