# Own measurement of LU.b and the wide-line spacing rules on the drawn blocks

PYTHON_EXE ?= python3
RULES_GDS := build/layout/bandgap.gds build/layout/sense_resistor.gds

.PHONY: rules rules-test

rules: $(RULES_GDS)
	$(PYTHON_EXE) layout/check_rules.py $(RULES_GDS) > build/layout/rules.log; \
	status=$$?; cat build/layout/rules.log; exit $$status

rules-test:
	PYTHON_EXE="$(PYTHON_EXE)" tclsh tests/rules.tcl
