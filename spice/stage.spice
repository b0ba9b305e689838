* stage: one 1.5-bit CBSC pipeline stage
.subckt stage VDD VSS VINP VINN VOUTP VOUTN VCM VREFP VREFN T10 T08 PHS PHT IRAMP IZCD TRIM3 TRIM2 TRIM1 TRIM0 DH DL
xmdac VDD VSS VINP VINN VOUTP VOUTN VCM VREFP VREFN PHS PHT DUP DMID DDN IRAMP IZCD TRIM3 TRIM2 TRIM1 TRIM0 mdac_cmff
xsub VDD VSS VINP VINN T10 T08 VCM PHS PHT DUP DMID DDN DH DL subadc

* wire estimates, sub-ADC to DAC switches
Cw_dup DUP VSS 3f
Cw_dmid DMID VSS 3f
Cw_ddn DDN VSS 3f
.ends
