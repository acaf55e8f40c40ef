# own extraction of drawn cells: capacitance only, npn13G2 as in the schematic

EXTRACT_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# The port order is taken from the schematic's .subckt line.
build/extracted_own/bandgap.spice: build/layout/bandgap.gds layout/extract.tcl spice/bandgap.sp
	mkdir -p build/extracted_own
	rm -f $@
	magic -dnull -noconsole -rcfile $(EXTRACT_MAGICRC) layout/extract.tcl bandgap \
	    "$$(sed -n 's/^\.subckt bandgap //p' spice/bandgap.sp)" \
	    > build/extracted_own/bandgap.log 2>&1 </dev/null \
	    || { tail -5 build/extracted_own/bandgap.log; exit 1; }
	test -s $@
