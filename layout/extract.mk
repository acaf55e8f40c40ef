# own extraction of drawn cells: capacitance only, npn13G2 as in the schematic

EXTRACT_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# The port order is taken from the schematic's .subckt line and its
# continuation lines.
build/extracted_own/%.spice: build/layout/%.gds layout/extract.tcl spice/%.sp
	mkdir -p build/extracted_own
	rm -f $@
	magic -dnull -noconsole -rcfile $(EXTRACT_MAGICRC) layout/extract.tcl $* \
	    "$$(awk '/^\.subckt $* /{on = 1; sub(/^\.subckt $* /, ""); printf "%s ", $$0; next} \
	        on && /^\+/{sub(/^\+ */, ""); printf "%s ", $$0; next} on{exit}' spice/$*.sp)" \
	    > build/extracted_own/$*.log 2>&1 </dev/null \
	    || { tail -5 build/extracted_own/$*.log; exit 1; }
	test -s $@
