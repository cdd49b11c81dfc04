# ACRL library build

# make          builds every view into build/
# make test     runs the project's tests, then signoff run on each configuration
# make views    writes the committed views (lef/) again from build/
# make docs     writes the generated tables in doc/ again, after make test
# make path     runs the path study at the accepted point, tt and ss (in make test)
# make study    runs every candidate of the path study and writes its tables
# make margin-study  runs every candidate of the mismatch study and writes its tables
# make kit-netlist  maps the kit comparator again with Yosys
# make extract  writes the netlists with parasitics of every cell (signoff extract)
# make levels-compare  runs the wide cells' levels bench in every state (in make test)
# make path-extracted  runs the path study on the extracted cells at tt and ss (in make test)
# make path-cells  runs the path study on the cells, schematic and extracted, at every corner
# make lib      characterises the cells into build/lib and build/verilog (in make)
# make kit-lib  characterises the kit equivalents at the library's indices, for the datasheets
# make block    places and routes the tag match block in build/block/acrl_block (in make)
# make pin-access  checks that the router reaches every pin of every cell (in make test)
# make routing-cost  routes the block in kit cells too and compares the two (in make test)

CELLS := acrl_xnor2_1 acrl_eq4_1 acrl_nor8_1
CONFIGS := acrl skew

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUT_SOURCES := tcl/layout/row.tcl tcl/layout/schematic.tcl tcl/layout/build.tcl \
                  tcl/layout/lef.tcl tcl/layout/boundary.py build/kit_row.tcl

# Path study
PATH_SOURCES := benches/path/path.tcl benches/path/candidates.tcl \
                benches/path/acrl_netlist.tcl benches/path/kit_eq32.spice
ACCEPTED := $(shell sed -n 's/^ *variable accepted //p' benches/path/candidates.tcl)/gated
CANDIDATES := nmos_predrive pmos_load1 pmos_load2 pmos_load3 \
              pmos_load1_small_pullup pmos_load1_z_feed
STUDY_DESIGNS := $(foreach name,$(CANDIDATES),$(name)/gated $(name)/ungated)
DELAY_CORNERS := tt ss tt_0v30
CELL_DESIGNS := cells/schematic cells/extracted
KIT_CELLS := sg13g2_xnor2_1 $(shell grep -o 'sg13g2_[a-z0-9_]*' benches/path/kit_eq32.spice | sort -u)
WIDE_CELLS := acrl_eq4_1 acrl_nor8_1
COMPARE_POINTS := sf_n40c_0v36 fs_85c_0v44
LEVEL_POINTS := tt_nominal $(foreach process,tt ss sf fs ff,$(foreach temp,n40c 85c,\
                $(foreach vdd,0v36 0v44,$(process)_$(temp)_$(vdd))))

.PHONY: all layout lib kit-lib views docs test unit pending clean path study kit-netlist \
        extract levels-compare path-extracted path-cells block kit-block pin-access routing-cost \
        margin-study
.SECONDARY:
.SECONDEXPANSION:

all: layout lib block

layout: $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/lef/%.lef) build/benches/levels.sp \
        build/benches/mismatch.sp

# Draw one cell in Magic, then clean its LEF and add the boundary
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.tcl cells/$$*/$$*.spice $(LAYOUT_SOURCES)
	@mkdir -p build/log
	@echo "layout: $*"
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) tcl/layout/build.tcl > build/log/layout_$*.txt 2>&1 \
		|| { tail -20 build/log/layout_$*.txt; exit 1; }
	@grep "^layout:" build/log/layout_$*.txt
	tclsh tcl/layout/lef.tcl build/magic/$*.lef build/lef/$*.lef
	$(PYTHON_EXE) tcl/layout/boundary.py build/gds/$*.gds build/lef/$*.lef

# Write the levels deck from the function files
# The Makefile is a source too, as CELLS names the cells.
FUNCS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).func)

build/benches/levels.sp: benches/levels_deck.tcl $(FUNCS) Makefile
	tclsh benches/levels_deck.tcl reduced $@ $(FUNCS)

build/benches/mismatch.sp: benches/levels_deck.tcl $(FUNCS) Makefile
	tclsh benches/levels_deck.tcl mismatch $@ $(FUNCS)

# Netlists with parasitics, from signoff
# The kit cells are sg13g2_xnor2_1 and those of the kit comparator.
extract: $(CELLS:%=build/extracted/%.spice) $(KIT_CELLS:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds
	signoff extract signoff/acrl.toml $*

build/extracted/sg13g2_%.spice:
	signoff extract signoff/acrl.toml sg13g2_$*

# Reduced and full levels runs of a wide cell, CELL/POINT/MODE
build/levels_compare/%/levels.txt: benches/levels_compare.tcl benches/levels_deck.tcl \
		benches/ngspice.tcl build/extracted/$$(firstword $$(subst /, ,$$*)).spice
	tclsh benches/levels_compare.tcl run $(subst /, ,$*) \
		build/extracted/$(firstword $(subst /, ,$*)).spice $(@D)

# Both runs of each wide cell must find the same worst levels
levels-compare: $(foreach cell,$(WIDE_CELLS),$(foreach point,$(COMPARE_POINTS),\
                  build/levels_compare/$(cell)/$(point)/reduced/levels.txt \
                  build/levels_compare/$(cell)/$(point)/full/levels.txt))
	@status=0; for cell in $(WIDE_CELLS); do for point in $(COMPARE_POINTS); do \
		echo "levels compare: $$cell at $$point, reduced against full states"; \
		tclsh benches/levels_compare.tcl compare build/levels_compare/$$cell/$$point/reduced/levels.txt \
			build/levels_compare/$$cell/$$point/full/levels.txt || status=1; \
	done; done; exit $$status

# Liberty at every corner and Verilog models, from the extracted cells
# Two workers, one ngspice thread each. The Makefile names the cells.
CHAR_SOURCES := $(wildcard tcl/char/*.tcl) benches/ngspice.tcl benches/levels_deck.tcl \
                signoff/acrl.limits.toml Makefile
LIBS := build/lib/acrl_tt.lib build/lib/acrl_ss.lib

lib: $(LIBS)

$(LIBS) $(CELLS:%=build/verilog/%.v) &: $(CHAR_SOURCES) $(FUNCS) \
		$(CELLS:%=build/extracted/%.spice) $(CELLS:%=build/lef/%.lef)
	tclsh tcl/char/char.tcl -workers 2 $(CELLS)

# Kit equivalents of the cells, at the same corners and indices
KIT_EQUIVALENTS := sg13g2_xnor2_1 sg13g2_nand4_1 sg13g2_nor4_1 sg13g2_and2_1
KIT_LIBS := build/lib/kit_tt.lib build/lib/kit_ss.lib

kit-lib: $(KIT_LIBS)

$(KIT_LIBS) &: $(CHAR_SOURCES) $(KIT_EQUIVALENTS:%=benches/kit/%.func) \
		$(KIT_EQUIVALENTS:%=build/extracted/%.spice) $(LIBS)
	tclsh tcl/char/char.tcl -workers 2 -kit $(KIT_EQUIVALENTS)

# Pin access of every cell, from the router's own search
pin-access: build/pin_access/report.md

build/pin_access/report.md: tcl/layout/pin_access.tcl $(CELLS:%=build/lef/%.lef)
	@echo "pin access: $(CELLS)"
	CELLS="$(CELLS)" LEFS="$(CELLS:%=build/lef/%.lef)" REPORT=$@ \
		openroad -exit tcl/layout/pin_access.tcl > build/pin_access.log 2>&1 \
		|| { grep "pin access" build/pin_access.log; tail -5 build/pin_access.log; exit 1; }
	@tail -1 build/pin_access.log

# Tag match block through the flow, and the same block in kit cells
# Two threads, as on the CI machine. The flow's logs and results stay in
# build/block/NAME, and it runs again from the start each time.
BLOCK_SOURCES := block/acrl_block/acrl_block.v block/acrl_block/constraint.sdc block/keep_cells.tcl \
                 block/common.mk

block: build/block/acrl_block/6_final.gds
kit-block: build/block/kit_block/6_final.gds

build/block/acrl_block/6_final.gds: $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/lef/%.lef) \
	build/lib/acrl_tt.lib
build/block/kit_block/6_final.gds: block/kit_block/kit_cells.v

build/block/%/6_final.gds build/block/%/6_final.odb: block/%/config.mk $(BLOCK_SOURCES)
	@rm -rf build/block/$* && mkdir -p build/block/$*
	@echo "block: $* through the flow, log in build/block/$*/flow.log"
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/block/$*/config.mk PROJECT_ROOT=$(CURDIR) NUM_CORES=2 \
		RESULTS_DIR=$(CURDIR)/build/block/$* LOG_DIR=$(CURDIR)/build/block/$*/logs \
		REPORTS_DIR=$(CURDIR)/build/block/$*/reports OBJECTS_DIR=$(CURDIR)/build/block/$*/objects \
		> build/block/$*/flow.log 2>&1 || { tail -30 build/block/$*/flow.log; exit 1; }; \
	echo "== stage block flow $*: $$(( $$(date +%s) - start )) s"

# Routing cost of the two blocks
routing-cost: build/block/acrl_block/6_final.gds build/block/kit_block/6_final.gds
	tclsh tcl/block/routing_cost.tcl build/block/routing_cost.md build/block/acrl_block \
		build/block/kit_block
	@cat build/block/routing_cost.md

# Read the row template from the kit
build/kit_row.tcl: tcl/layout/kit_row.py
	@mkdir -p build
	$(PYTHON_EXE) tcl/layout/kit_row.py $@

# One path study run a folder, one ngspice thread each
build/path/delay/%/edges.txt: $(PATH_SOURCES)
	tclsh benches/path/path.tcl delay $(*D) $(*F) $(@D)

# The cells' comparator also reads their netlists
$(foreach corner,$(DELAY_CORNERS),build/path/delay/cells/schematic/$(corner)/edges.txt): \
	$(foreach cell,$(WIDE_CELLS),cells/$(cell)/$(cell).spice)
$(foreach corner,$(DELAY_CORNERS),build/path/delay/cells/extracted/$(corner)/edges.txt): \
	$(WIDE_CELLS:%=build/extracted/%.spice)
$(foreach corner,$(DELAY_CORNERS),build/path/delay/kit/extracted/$(corner)/edges.txt): \
	$(KIT_CELLS:%=build/extracted/%.spice)

build/path/op/%/levels.txt: $(PATH_SOURCES)
	tclsh benches/path/path.tcl op $(*D) $(*F) $(@D)

# Accepted point against the kit comparator, with the ratio limit
path: $(foreach corner,tt ss,build/path/delay/kit/$(corner)/edges.txt \
        build/path/delay/$(ACCEPTED)/$(corner)/edges.txt)
	@for corner in tt ss; do \
		echo "path: $(ACCEPTED) against kit_eq32 at $$corner"; \
		tclsh benches/path/path_post.tcl -max 1.0 build/path/delay/kit/$$corner \
			build/path/delay/$(ACCEPTED)/$$corner || exit 1; \
	done

# The cells' extracted comparator against the extracted kit comparator, with the limit
path-extracted: $(foreach corner,tt ss,build/path/delay/kit/extracted/$(corner)/edges.txt \
                  build/path/delay/cells/extracted/$(corner)/edges.txt)
	@status=0; for corner in tt ss; do \
		echo "path: cells/extracted against kit/extracted at $$corner"; \
		tclsh benches/path/path_post.tcl -max 1.0 build/path/delay/kit/extracted/$$corner \
			build/path/delay/cells/extracted/$$corner || status=1; \
	done; exit $$status

# The cells' comparator against the kit comparator, schematic against
# schematic and extracted against extracted
path-cells: $(foreach corner,$(DELAY_CORNERS),build/path/delay/kit/$(corner)/edges.txt \
              build/path/delay/kit/extracted/$(corner)/edges.txt \
              $(foreach design,$(CELL_DESIGNS),build/path/delay/$(design)/$(corner)/edges.txt))
	@for corner in $(DELAY_CORNERS); do \
		echo "path: cells/schematic against kit at $$corner"; \
		tclsh benches/path/path_post.tcl build/path/delay/kit/$$corner \
			build/path/delay/cells/schematic/$$corner || exit 1; \
		echo "path: cells/extracted against kit/extracted at $$corner"; \
		tclsh benches/path/path_post.tcl build/path/delay/kit/extracted/$$corner \
			build/path/delay/cells/extracted/$$corner || exit 1; \
	done

# Every candidate, gated and ungated, then the tables
study: $(foreach corner,$(DELAY_CORNERS),build/path/delay/kit/$(corner)/edges.txt \
         $(foreach design,$(STUDY_DESIGNS),build/path/delay/$(design)/$(corner)/edges.txt)) \
       $(foreach point,$(LEVEL_POINTS),build/path/op/kit/$(point)/levels.txt \
         $(foreach design,$(STUDY_DESIGNS),build/path/op/$(design)/$(point)/levels.txt))
	tclsh benches/path/study.tcl doc/path_study_tables.md

# Mismatch study
# One run a folder and one ngspice thread, so make -jN runs N at once. The
# study's seeds are its own (benches/margin/margin.tcl).
MARGIN_SOURCES := benches/margin/margin.tcl benches/margin/cells.tcl benches/margin/candidates.tcl \
                  benches/ngspice.tcl benches/levels_deck.tcl
MARGIN_CANDIDATES := $(shell echo 'source benches/margin/candidates.tcl; puts [dict keys $$margin::candidates]' | tclsh)
MARGIN_ACCEPTED := $(shell echo 'source benches/margin/candidates.tcl; puts $$margin::accepted' | tclsh)
MARGIN_POINTS := tt_85c_0v36 tt_85c_0v44 fs_85c_0v44 ff_85c_0v44
MARGIN_LEVEL_POINTS := tt_nominal $(foreach process,tt ss sf fs ff,$(foreach temp,n40c 85c,\
                       $(foreach vdd,0v36 0v44,$(process)_$(temp)_$(vdd))))

build/margin/%/cells/acrl_nor8_1.spice: benches/margin/cells.tcl benches/margin/candidates.tcl \
		benches/margin/study.tcl
	tclsh benches/margin/study.tcl cells $* $(@D)

define MARGIN_CELL_RULE
build/margin/%/margin/$(1)/$(2)/margins.txt: $(MARGIN_SOURCES)
	tclsh benches/margin/margin.tcl margin $$* $(1) $(2) $$(@D)
endef
$(foreach cell,$(CELLS),$(foreach point,$(MARGIN_POINTS),\
  $(eval $(call MARGIN_CELL_RULE,$(cell),$(point)))))

define MARGIN_POINT_RULE
build/margin/%/levels/$(1)/levels.txt: $(MARGIN_SOURCES) $(FUNCS)
	tclsh benches/margin/margin.tcl levels $$* $(1) $$(@D)
endef
$(foreach point,$(MARGIN_LEVEL_POINTS),$(eval $(call MARGIN_POINT_RULE,$(point))))

define MARGIN_DELAY_RULE
build/margin/%/delay/$(1)/edges.txt: build/margin/%/cells/acrl_nor8_1.spice $(PATH_SOURCES)
	tclsh benches/path/path.tcl delay margin/$$* $(1) $$(@D)
endef
$(foreach corner,$(DELAY_CORNERS),$(eval $(call MARGIN_DELAY_RULE,$(corner))))

define MARGIN_XNOR2_RULE
build/margin/%/xnor2/$(1)/acrl/edges.txt: build/margin/%/cells/acrl_nor8_1.spice \
		benches/xnor2_delay.tcl $(PATH_SOURCES)
	tclsh benches/xnor2_delay.tcl $(1) build/margin/$$*/cells/acrl_xnor2_1.spice \
		build/margin/$$*/xnor2/$(1)
endef
$(foreach corner,tt ss,$(eval $(call MARGIN_XNOR2_RULE,$(corner))))

build/margin/%/current/currents.txt: $(MARGIN_SOURCES)
	tclsh benches/margin/margin.tcl current $* $(@D)

# Second method at one point: the slice's single mismatch at tt, 85 C, 0.36 V
MARGIN_SHIFT := build/margin/$(MARGIN_ACCEPTED)/shift/acrl_eq4_1/tt_85c_0v36/A1000_B0000/shift.txt

$(MARGIN_SHIFT): $(MARGIN_SOURCES)
	tclsh benches/margin/margin.tcl shift $(MARGIN_ACCEPTED) acrl_eq4_1 tt_85c_0v36 A1000_B0000 $(@D)

margin-study: $(foreach name,$(MARGIN_CANDIDATES),\
                $(foreach cell,$(CELLS),$(foreach point,$(MARGIN_POINTS),\
                  build/margin/$(name)/margin/$(cell)/$(point)/margins.txt)) \
                $(foreach point,$(MARGIN_LEVEL_POINTS),build/margin/$(name)/levels/$(point)/levels.txt) \
                $(foreach corner,$(DELAY_CORNERS),build/margin/$(name)/delay/$(corner)/edges.txt \
                  build/path/delay/kit/$(corner)/edges.txt) \
                $(foreach corner,tt ss,build/margin/$(name)/xnor2/$(corner)/acrl/edges.txt) \
                build/margin/$(name)/current/currents.txt) $(MARGIN_SHIFT)
	tclsh benches/margin/study.tcl tables doc/margin_study_tables.md
	@cat $(MARGIN_SHIFT)

kit-netlist:
	TMPDIR=/tmp yosys -q -c benches/path/kit_synth.tcl

views: layout lib
	cp $(CELLS:%=build/lef/%.lef) lef/
	cp build/benches/levels.sp benches/levels.sp
	cp build/benches/mismatch.sp benches/mismatch.sp
	@mkdir -p lib verilog
	cp $(LIBS) lib/
	cp $(CELLS:%=build/verilog/%.v) verilog/

# Tables from the sizing study and from the last sign-off runs
docs: $(LIBS) $(KIT_LIBS)
	tclsh benches/sizing/sizing.tcl
	tclsh benches/levels_table.tcl doc/levels_table.md $(CONFIGS)
	tclsh tcl/char/summary.tcl doc/liberty_tables.md $(LIBS) $(KIT_LIBS)
	cp build/block/routing_cost.md doc/routing_cost.md

# Own tests, then the sign-off of each configuration
test: all
	@bash tests/run.sh $(CONFIGS)

unit:
	tclsh tests/all.tcl

pending:
	@cat signoff/pending

clean:
	rm -rf build
