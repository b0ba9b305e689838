# Correction logic for d_cosim under Icarus

RTL_BUILD := build/rtl

.PHONY: rtl
rtl: $(RTL_BUILD)/vinca_correct.vvp

$(RTL_BUILD)/vinca_correct.vvp: rtl/vinca_correct.sv
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s vinca_correct -o $@ $<
