# bandgap core: Magic draws it, fix_gds.py adds the resistor implants

BANDGAP_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

# Magic exits 0 after a script error, so the old output is removed first and a
# failed drawing leaves no GDS for fix_gds.py to read.
build/layout/bandgap.gds: layout/bandgap.tcl layout/fix_gds.py
	mkdir -p build/layout
	rm -f build/layout/bandgap_magic.gds
	magic -dnull -noconsole -rcfile $(BANDGAP_MAGICRC) layout/bandgap.tcl > build/layout/bandgap_magic.log 2>&1 </dev/null
	$(PYTHON_EXE) layout/fix_gds.py build/layout/bandgap_magic.gds $@
