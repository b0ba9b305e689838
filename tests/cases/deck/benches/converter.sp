* bench for the deck assembly test
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/top.spice
vsupply vdd 0 {vdd}
xtop vdd 0 out top
.model correct d_cosim simulation="ivlng" sim_args=["$ROOT/image/logic.vvp"]
.end
