* vinca_adc: the analog macro, raw decisions out
.include clkbuf.spice
.include stage.spice
.include subadc.spice
.include flash3.spice
.include stage4_load.spice
.include refcap.spice

.subckt vinca_adc VDD VSS VINP VINN VCM VREFP VREFN PH1 PH2 TRIM3 TRIM2 TRIM1 TRIM0 S1H S1L S2H S2L S3H S3L
+ F1 F2 F3 F4 F5 F6 F7
* phase buffers
xb1 VDD VSS PH1 P1 clkbuf
xb2 VDD VSS PH2 P2 clkbuf

* references
xbias VDD VSS VREFP VREFN IR1 IR2 IR3 IZ1 IZ2 IZ3 bias
xlad VDD VSS VREFP VREFN T06 T07 T08 T09 T10 T11 T12 ladder
xdcm VCM VSS refcap
xdrp VREFP VSS refcap
xdrn VREFN VSS refcap

* pipeline, stages 1 and 3 sample on PH1
xs1 VDD VSS VINP VINN O1P O1N VCM VREFP VREFN T10 T08 P1 P2 IR1 IZ1 TRIM3 TRIM2 TRIM1 TRIM0 S1H S1L stage
xs2 VDD VSS O1P O1N O2P O2N VCM VREFP VREFN T10 T08 P2 P1 IR2 IZ2 VDD VSS VSS VSS S2H S2L stage
xs3 VDD VSS O2P O2N O3P O3N VCM VREFP VREFN T10 T08 P1 P2 IR3 IZ3 VDD VSS VSS VSS S3H S3L stage
xfl VDD VSS O3P O3N T12 T11 T10 T09 T08 T07 T06 VCM P1 P2 F1 F2 F3 F4 F5 F6 F7 flash3
xd4 VDD VSS O3P O3N VCM P2 P1 stage4_load

* wire estimates, residues and phase lines
Cw_o1p O1P VSS 6f
Cw_o1n O1N VSS 6f
Cw_o2p O2P VSS 6f
Cw_o2n O2N VSS 6f
Cw_o3p O3P VSS 6f
Cw_o3n O3N VSS 6f
Cw_p1 P1 VSS 60f
Cw_p2 P2 VSS 60f

* wire estimates at 0.2 fF/um, with the three stages in a row at 400 um pitch, the bias block
* below stage 2 and the ladder beside the flash
* references and VCM along the whole row, 1200 um
Cw_vcm VCM VSS 240f
Cw_vrefp VREFP VSS 240f
Cw_vrefn VREFN VSS 240f
* bias lines, 100 um to stage 2 and 500 um to stages 1 and 3
Cw_ir1 IR1 VSS 100f
Cw_iz1 IZ1 VSS 100f
Cw_ir2 IR2 VSS 20f
Cw_iz2 IZ2 VSS 20f
Cw_ir3 IR3 VSS 100f
Cw_iz3 IZ3 VSS 100f
* sub-ADC taps to all three stages, 1000 um; the other taps to the flash alone, 100 um
Cw_t08 T08 VSS 200f
Cw_t10 T10 VSS 200f
Cw_t06 T06 VSS 20f
Cw_t07 T07 VSS 20f
Cw_t09 T09 VSS 20f
Cw_t11 T11 VSS 20f
Cw_t12 T12 VSS 20f
.ends
