* behavioural stand-in of the converter, for the tester's own tests
.param standin_offset=-7.3m standin_trim_step=2m standin_per_volt=-20m standin_per_degree=-40u

.model swon sw vt=0.9 vh=0.01 ron=1 roff=1e12

.subckt mdac_cmff VDD VSS VINP VINN VOUTP VOUTN VCM VREFP VREFN PHS PHT DUP DMID DDN IRAMP IZCD TRIM3 TRIM2 TRIM1 TRIM0
+ offset=0 step=0 per_volt=0 per_degree=0
bin vin 0 v = v(VINP) - v(VINN)
* the offset moves with supply and temperature, so a trim found away from 1.8 V, 27 C gives another code
bdrift drift 0 v = {offset} + {per_volt} * (v(VDD) - 1.8) + {per_degree} * (temper - 27)
s1 vin held PHS 0 swon
ch held 0 1p
bres res 0 v = 2 * (v(held) + v(drift) + {step} * (8 * (v(TRIM3) > 0.9) + 4 * (v(TRIM2) > 0.9) + 2 * (v(TRIM1) > 0.9) + (v(TRIM0) > 0.9) - 8))
+ - 0.8 * (v(DUP) > 0.9) + 0.8 * (v(DDN) > 0.9)
boutp VOUTP 0 v = (v(PHT) > 0.9) ? 0.9 + v(res) / 2 : 0
boutn VOUTN 0 v = (v(PHT) > 0.9) ? 0.9 - v(res) / 2 : 0
* time since the transfer started, in ns
bcharge 0 t i = (v(PHT) > 0.9) ? 1m : 0
ct t 0 1p
sreset t 0 PHS 0 swon
bzp ZP 0 v = ((v(t) > 8 && v(t) < 9) || (v(t) > 18 && v(t) < 19)) ? 1.8 : 0
bzn ZN 0 v = ((v(t) > 8.2 && v(t) < 9.2) || (v(t) > 17 && v(t) < 18)) ? 1.8 : 0
bkp KICKP 0 v = (v(t) > 8.5) ? 1.8 : 0
bkn KICKN 0 v = (v(t) > 8.7) ? 1.8 : 0
bep EN2P 0 v = (v(t) > 8.5 && v(t) < 18.5) ? 1.8 : 0
ben EN2N 0 v = (v(t) > 8.7 && v(t) < 17.5) ? 1.8 : 0
byp YP 0 v = 0.9 + ((v(t) > 8.5) ? 0.07 : 0)
byn YN 0 v = 0.9 + ((v(t) > 8.7) ? 0.06 : 0)
bxp XP 0 v = 0.64 + 0.04 * min(v(t), 7.5) + 0.004 * max(v(t) - 8.5, 0)
bxn XN 0 v = 0.665 + 0.035 * min(v(t), 7.7) + 0.004 * max(v(t) - 8.7, 0)
.ends

.subckt subadc VDD VSS INP INN T10 T08 VCM PHS PHT DUP DMID DDN DH DL
bin vin 0 v = v(INP) - v(INN)
s1 vin a PHS 0 swon
ca a 0 1p
ecopy acopy 0 a 0 1
s2 acopy b PHT 0 swon
cb b 0 1p
bdh DH 0 v = (v(b) > 0.2) ? 1.8 : 0
bdl DL 0 v = (v(b) > -0.2) ? 1.8 : 0
bup DUP 0 v = v(DH)
bdn DDN 0 v = 1.8 - v(DL)
bmid DMID 0 v = (v(DL) > 0.9 && v(DH) < 0.9) ? 1.8 : 0
.ends

.subckt flash3 VDD VSS INP INN T12 T11 T10 T09 T08 T07 T06 VCM PHS PHT F1 F2 F3 F4 F5 F6 F7
bin vin 0 v = v(INP) - v(INN)
s1 vin a PHT 0 swon
ca a 0 1p
bf1 F1 0 v = (v(a) > -0.6) ? 1.8 : 0
bf2 F2 0 v = (v(a) > -0.4) ? 1.8 : 0
bf3 F3 0 v = (v(a) > -0.2) ? 1.8 : 0
bf4 F4 0 v = (v(a) > 0) ? 1.8 : 0
bf5 F5 0 v = (v(a) > 0.2) ? 1.8 : 0
bf6 F6 0 v = (v(a) > 0.4) ? 1.8 : 0
bf7 F7 0 v = (v(a) > 0.6) ? 1.8 : 0
.ends

.subckt stage VDD VSS INP INN OUTP OUTN VCM VREFP VREFN PHS PHT TRIM3 TRIM2 TRIM1 TRIM0 DH DL offset=0 step=0
+ per_volt=0 per_degree=0
xmdac VDD VSS INP INN OUTP OUTN VCM VREFP VREFN PHS PHT dup dmid ddn iramp izcd TRIM3 TRIM2 TRIM1 TRIM0 mdac_cmff
+ offset={offset} step={step} per_volt={per_volt} per_degree={per_degree}
xsub VDD VSS INP INN t10 t08 VCM PHS PHT dup dmid ddn DH DL subadc
.ends

.subckt vinca_adc VDD VSS VINP VINN VCM VREFP VREFN PH1 PH2 TRIM3 TRIM2 TRIM1 TRIM0
+ S1H S1L S2H S2L S3H S3L F1 F2 F3 F4 F5 F6 F7
xs1 VDD VSS VINP VINN r1p r1n VCM VREFP VREFN PH1 PH2 TRIM3 TRIM2 TRIM1 TRIM0 S1H S1L stage
+ offset={standin_offset} step={standin_trim_step} per_volt={standin_per_volt} per_degree={standin_per_degree}
xs2 VDD VSS r1p r1n r2p r2n VCM VREFP VREFN PH2 PH1 VDD VSS VSS VSS S2H S2L stage
xs3 VDD VSS r2p r2n r3p r3n VCM VREFP VREFN PH1 PH2 VDD VSS VSS VSS S3H S3L stage
xflash VDD VSS r3p r3n t12 t11 t10 t09 t08 t07 t06 VCM PH1 PH2 F1 F2 F3 F4 F5 F6 F7 flash3
.ends
