# ACRL library build

# make          builds every view into build/
# make test     runs the project's tests, then signoff run on each configuration
# make views    writes the committed views (lef/) again from build/
# make docs     writes the generated tables in doc/ again, after make test

CELLS := acrl_xnor2_1
CONFIGS := acrl skew

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUT_SOURCES := tcl/layout/row.tcl tcl/layout/schematic.tcl tcl/layout/build.tcl \
                  tcl/layout/lef.tcl tcl/layout/boundary.py build/kit_row.tcl

.PHONY: all layout views docs test unit pending clean
.SECONDARY:
.SECONDEXPANSION:

all: layout

layout: $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/lef/%.lef)

# Draw one cell in Magic, then clean its LEF and add the boundary
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.tcl cells/$$*/$$*.spice $(LAYOUT_SOURCES)
	@mkdir -p build/log
	@echo "layout: $*"
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) tcl/layout/build.tcl > build/log/layout_$*.txt 2>&1 \
		|| { tail -20 build/log/layout_$*.txt; exit 1; }
	@grep "^layout:" build/log/layout_$*.txt
	tclsh tcl/layout/lef.tcl build/magic/$*.lef build/lef/$*.lef
	$(PYTHON_EXE) tcl/layout/boundary.py build/gds/$*.gds build/lef/$*.lef

# Read the row template from the kit
build/kit_row.tcl: tcl/layout/kit_row.py
	@mkdir -p build
	$(PYTHON_EXE) tcl/layout/kit_row.py $@

views: layout
	cp $(CELLS:%=build/lef/%.lef) lef/

# Tables from the sizing study and from the last sign-off runs
docs:
	tclsh benches/sizing/sizing.tcl
	tclsh benches/levels_table.tcl doc/levels_table.md $(CONFIGS)

# Own tests, then the sign-off of each configuration
test: all
	@bash tests/run.sh $(CONFIGS)

unit:
	tclsh tests/all.tcl

pending:
	@cat signoff/pending

clean:
	rm -rf build
