# Layout of the first stage, drawn by Magic from the kit's PCells

LAYOUT_BUILD := build/layout
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: $(LAYOUT_BUILD)/mdac_cmff.gds

$(LAYOUT_BUILD)/mdac_cmff.gds: layout/mdac_cmff.tcl
	rm -rf $(LAYOUT_BUILD)
	@mkdir -p $(LAYOUT_BUILD)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/mdac_cmff.tcl < /dev/null > $(LAYOUT_BUILD)/magic.log 2>&1 \
		|| { tail -20 $(LAYOUT_BUILD)/magic.log; exit 1; }
	@test -s $@ || { tail -20 $(LAYOUT_BUILD)/magic.log; echo "no GDS written"; exit 1; }
	@grep "^mdac_cmff:" $(LAYOUT_BUILD)/magic.log
