# sense resistor layout: Magic draws it, fix_gds.py adds the resistor markers

SENSE_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

# Magic exits 0 after a script error, so its old output is removed first and
# a failed drawing leaves fix_gds.py nothing to read.
build/layout/sense_resistor.gds: layout/sense_resistor.tcl spice/sense_resistor_sizes.tcl layout/fix_gds.py
	mkdir -p build/layout
	rm -f build/layout/sense_resistor_magic.gds
	magic -dnull -noconsole -rcfile $(SENSE_MAGICRC) layout/sense_resistor.tcl > build/layout/sense_resistor_magic.log 2>&1 </dev/null
	$(PYTHON_EXE) layout/fix_gds.py build/layout/sense_resistor_magic.gds $@
