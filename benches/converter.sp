* vinca whole-converter bench body: sources, converter and correction logic
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include converter_core.inc

* differential input, altered by the tester
vinp inp_drive 0 dc 0.9
vinn inn_drive 0 dc 0.9
.end
