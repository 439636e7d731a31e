# weft-cml flow

export PDK := ihp-sg13g2
export WEFT_ROOT := $(CURDIR)
MAKEFLAGS += --jobs=$(shell nproc)

# cells with devices, which are sized, extracted and characterised
CELLS := cml_bias cml_buf

# fill cells, which carry the rails alone
FILL_CELLS := cml_fill_1 cml_fill_2 cml_fill_4 cml_fill_8

ALL_CELLS := $(CELLS) $(FILL_CELLS)
SITE := weft_cml
BUILD := build
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
GENERATOR := gen/weft.tcl gen/template.tcl gen/device.tcl gen/sizing.tcl gen/schematic.tcl gen/cells/fill.tcl
LAYOUT_LIB := $(wildcard layout/lib/*.tcl)

# the size file of a cell, of which a fill cell has none
size_file = $(if $(filter $(1),$(FILL_CELLS)),,$(BUILD)/size/$(1).tcl)

.SECONDEXPANSION:
.DELETE_ON_ERROR:
.PHONY: review all cells size schematic netlist layout lef site extract char lib verilog views cell-views check test signoff clean device block rails links points $(ALL_CELLS)

all: cells lib verilog block

cells: $(ALL_CELLS) site

$(ALL_CELLS): %: $(BUILD)/netlist/%.spice $(BUILD)/gds/%.gds $(BUILD)/lef/%.lef $(BUILD)/sch/%.sch

size: $(CELLS:%=$(BUILD)/size/%.tcl)
schematic: $(ALL_CELLS:%=$(BUILD)/sch/%.sch)
netlist: $(ALL_CELLS:%=$(BUILD)/netlist/%.spice)
layout: $(ALL_CELLS:%=$(BUILD)/gds/%.gds)
lef: $(ALL_CELLS:%=$(BUILD)/lef/%.lef) site
site: $(BUILD)/lef/$(SITE)_site.lef

# sizes, from the device table
$(BUILD)/size/%.tcl: $(GENERATOR) gen/cells/%.tcl $(BUILD)/device/table.tcl
	tclsh gen/weft.tcl size $*

# schematic and symbol
$(BUILD)/sch/%.sch $(BUILD)/sch/%.sym &: $$(call size_file,$$*) $(GENERATOR) gen/cells/%.tcl
	tclsh gen/weft.tcl schematic $*

# site LEF
$(BUILD)/lef/$(SITE)_site.lef: $(GENERATOR)
	tclsh gen/weft.tcl site

# netlist of the committed schematic, the source that LVS reads
$(BUILD)/netlist/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym
	rm -rf $(BUILD)/run/xschem_$* && mkdir -p $(BUILD)/run/xschem_$*/home/.xschem $(BUILD)/netlist
	cd $(BUILD)/run/xschem_$* && HOME=$$PWD/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(WEFT_ROOT)/$(BUILD)/netlist -N $*.spice $(WEFT_ROOT)/cells/$*/$*.sch > xschem.log 2>&1
	test -s $@ && grep -q '^\.subckt $* ' $@

# layout, GDS and LEF
$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef &: layout/%.tcl $(LAYOUT_LIB) $$(call size_file,$$*) gen/cells/%.tcl gen/template.tcl
	rm -rf $(BUILD)/run/magic_$* && mkdir -p $(BUILD)/run/magic_$* $(BUILD)/gds $(BUILD)/lef
	cd $(BUILD)/run/magic_$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(WEFT_ROOT)/layout/$*.tcl < /dev/null > magic.log 2>&1
	test -s $(BUILD)/gds/$*.gds && test -s $(BUILD)/lef/$*.lef

# extracted netlists, as signoff writes them, one cell a job
extract: $(CELLS:%=$(BUILD)/extracted/%.spice)

$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds $(BUILD)/netlist/%.spice signoff/weft_cml.toml
	rm -rf $(BUILD)/run/extract_$*
	signoff extract -j 1 --out $(BUILD)/run/extract_$* signoff/weft_cml.toml $* > /dev/null
	test -s $@

# characterisation on the extracted netlists, one cell and corner a job, with cml_bias as the fixture
CORNERS := tt ss
CHAR := $(foreach corner,$(CORNERS),$(CELLS:%=$(BUILD)/char/$(corner)/%.tcl))

char: $(CHAR)

$(BUILD)/char/%.tcl: char/char.tcl $(BUILD)/extracted/$$(notdir $$*).spice $(BUILD)/extracted/cml_bias.spice \
        signoff/weft_cml.toml signoff/weft_cml.limits.toml
	tclsh char/char.tcl $(notdir $*) $(patsubst %/,%,$(dir $*)) > /dev/null

# Liberty of both corners, and Verilog models with delays from the tt Liberty
# Fill cells enter the Liberty from their LEF views alone, with no characterisation.
LIBS := $(CORNERS:%=$(BUILD)/lib/weft_cml_%.lib)
VERILOG := $(ALL_CELLS:%=$(BUILD)/verilog/%.v)

lib: $(LIBS)
verilog: $(VERILOG)

$(LIBS) &: gen/liberty.tcl $(CHAR) $(ALL_CELLS:%=$(BUILD)/lef/%.lef) $(ALL_CELLS:%=gen/cells/%.tcl)
	tclsh gen/liberty.tcl $(ALL_CELLS)

$(VERILOG) &: gen/verilog.tcl $(BUILD)/lib/weft_cml_tt.lib $(CELLS:%=$(BUILD)/char/tt/%.tcl) $(ALL_CELLS:%=gen/cells/%.tcl)
	tclsh gen/verilog.tcl $(ALL_CELLS)

# points check, every delay and slew table simulated again at its corners, the specify point and the
# centre of every cell of its index, one corner a job
# A failing report is deleted by make, and its lines stay in build/points/CORNER.log.
POINTS := $(CORNERS:%=$(BUILD)/points/%.rpt)

points: $(POINTS)

$(POINTS): $(BUILD)/points/%.rpt: char/points.tcl $(BUILD)/lib/weft_cml_%.lib $(VERILOG) \
        $(CELLS:%=$(BUILD)/extracted/%.spice) signoff/weft_cml.toml signoff/weft_cml.limits.toml
	rm -rf $(BUILD)/run/points_$* && mkdir -p $(BUILD)/points
	tclsh char/points.tcl $* > $(BUILD)/points/$*.log; \
	    status=$$?; grep -E '^(worst|points:)' $(BUILD)/points/$*.log; exit $$status
	test -s $@

# copy the built views over the committed ones
# The schematics go first, because extraction and characterisation check the layout against them.
cell-views: cells
	for cell in $(ALL_CELLS); do \
	    mkdir -p cells/$$cell && cp $(BUILD)/sch/$$cell.sch $(BUILD)/sch/$$cell.sym cells/$$cell/ ; \
	    cp $(BUILD)/lef/$$cell.lef lef/ ; \
	done
	cp $(BUILD)/lef/$(SITE)_site.lef lef/

views: cell-views
	$(MAKE) --no-print-directory lib verilog
	mkdir -p lib verilog
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/

# schematic runs behind the design review table
review: netlist
	rm -rf $(BUILD)/run/review && mkdir -p $(BUILD)/run/review
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit benches/review/term_follower.sp $(BUILD)/run/review/
	cd $(BUILD)/run/review && ngspice -b term_follower.sp 2>&1 | grep '^rterm'
	tclsh benches/review/cml_buf_swing_points.tcl

# device table from ngspice runs of the kit's devices, one corner a job
DEVICE_DECKS := $(wildcard char/device/*.sp)

device: $(BUILD)/device/table.tcl

$(BUILD)/device/tt.tcl $(BUILD)/device/ss.tcl: $(BUILD)/device/%.tcl: char/device.tcl $(DEVICE_DECKS) $(BUILD)/netlist/cml_bias.spice
	tclsh char/device.tcl $*

$(BUILD)/device/table.tcl: char/device.tcl $(BUILD)/device/tt.tcl $(BUILD)/device/ss.tcl
	tclsh char/device.tcl table

# chain block, placed and routed by OpenROAD, then written to GDS by Magic with the cells as drawn
# block/pnr.tcl reads every cell LEF under build/lef, so the fill cells' LEF views come first.
block: $(BUILD)/block/chain.gds

$(BUILD)/block/chain.odb $(BUILD)/block/chain.def &: block/pnr.tcl block/chain.v lef/$(SITE)_site.lef \
        $(ALL_CELLS:%=$(BUILD)/lef/%.lef)
	rm -rf $(BUILD)/run/block/pnr && mkdir -p $(BUILD)/run/block/pnr $(BUILD)/block
	cd $(BUILD)/run/block/pnr && openroad -exit $(WEFT_ROOT)/block/pnr.tcl > pnr.log 2>&1
	test -s $(BUILD)/block/chain.odb && test -s $(BUILD)/block/chain.def

$(BUILD)/block/chain.gds: block/gds.tcl $(BUILD)/block/chain.def $(ALL_CELLS:%=$(BUILD)/gds/%.gds)
	rm -rf $(BUILD)/run/block/gds && mkdir -p $(BUILD)/run/block/gds
	cd $(BUILD)/run/block/gds && magic -dnull -noconsole -rcfile $(MAGICRC) $(WEFT_ROOT)/block/gds.tcl < /dev/null > magic.log 2>&1
	test -s $@

# rail current and link balance of the routed block
# An unbalanced link (exit 3) passes only while signoff/pending holds plan:check:link_balance.
rails: $(BUILD)/block/chain.def block/rails.tcl block/load.tcl $(CHAR) $(CELLS:%=$(BUILD)/size/%.tcl)
	rm -rf $(BUILD)/run/block/rails && mkdir -p $(BUILD)/run/block/rails
	cd $(BUILD)/run/block/rails && PDK=$(PDK) WEFT_BLOCK=$(WEFT_ROOT)/$(BUILD)/block/chain.def \
	    WEFT_CHAR=$(WEFT_ROOT)/$(BUILD)/char WEFT_SIZE=$(WEFT_ROOT)/$(BUILD)/size \
	    openroad -exit -no_init $(WEFT_ROOT)/block/rails.tcl > rails.log 2>&1; \
	    status=$$?; grep '^rails:' rails.log | tee $(WEFT_ROOT)/$(BUILD)/block/rails.rpt; exit $$status

links: $(BUILD)/block/chain.def block/links.tcl block/load.tcl
	rm -rf $(BUILD)/run/block/links && mkdir -p $(BUILD)/run/block/links
	cd $(BUILD)/run/block/links && PDK=$(PDK) WEFT_BLOCK=$(WEFT_ROOT)/$(BUILD)/block/chain.def \
	    openroad -exit -no_init $(WEFT_ROOT)/block/links.tcl > links.log 2>&1; \
	    status=$$?; grep '^links:' links.log | tee $(WEFT_ROOT)/$(BUILD)/block/links.rpt; \
	    if [ $$status -eq 3 ] && grep -q '^plan:check:link_balance ' $(WEFT_ROOT)/signoff/pending; then \
	        echo "links: unbalanced links held as plan:check:link_balance in signoff/pending"; exit 0; fi; \
	    exit $$status

test:
	python3 -m pytest -v tests

signoff: all
	signoff run signoff/weft_cml.toml

check: all
	$(MAKE) rails links
	$(MAKE) points
	$(MAKE) test
	$(MAKE) signoff

clean:
	rm -rf $(BUILD)
