* vinca whole-converter bench body: sources, converter and correction logic
.include converter_core.inc

* differential input, altered by the tester
vinp inp_drive 0 dc 0.9
vinn inn_drive 0 dc 0.9
.end
