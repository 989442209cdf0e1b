MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KIT_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_io/lef/sg13g2_io.lef
CELLS := lode_pad_in lode_bondpad
GDS := $(CELLS:%=build/gds/%.gds)
LAYOUT := layout/padlib.tcl layout/build_cell.tcl spec/kit_geometry.tcl

# cells that the kit's LVS cannot compare (README, checks not run)
KIT_LVS_NOT_RUN := lode_bondpad

.PHONY: all gds lef extract kit-lvs signoff tests test check clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:
.SECONDARY:

all: gds lef

gds: $(GDS)

build/magic/%.gds: cells/$$*/$$*.tcl $(LAYOUT)
	@mkdir -p build/magic
	CELL=$* OUT=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/build_cell.tcl </dev/null >build/magic/$*.log 2>&1 \
		|| { tail -20 build/magic/$*.log; exit 1; }
	@test -s $@

build/gds/%.gds: build/magic/%.gds layout/finish.rb
	@mkdir -p build/gds
	klayout -b -r layout/finish.rb -rd input=$< -rd output=$@

lef: build/lef/lode_pads.lef

build/lef/lode_pads.lef: lef/write_lef.tcl spec/kit_geometry.tcl $(foreach cell,$(CELLS),cells/$(cell)/$(cell).tcl)
	@mkdir -p build/lef
	tclsh lef/write_lef.tcl $@

extract: gds
	signoff extract signoff/padlib.toml $(CELLS)

kit-lvs: gds
	@$(call timed,kit-lvs,tclsh padcheck/kit_lvs.tcl --out build/kit_lvs $(KIT_LVS_NOT_RUN:%=--not-run %) $(CELLS))

# each step prints its wall time, which the budgets are held to
timed = start=$$(date +%s); $(2); status=$$?; \
	echo "step $(1): $$(( $$(date +%s) - start )) s"; exit $$status

signoff: gds lef
	@$(call timed,signoff,signoff run signoff/padlib.toml)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

tests: gds
	@$(call timed,tests,tclsh tests/all.tcl)

test: gds lef
	@$(MAKE) --no-print-directory tests
	@$(MAKE) --no-print-directory kit-lvs
	@$(MAKE) --no-print-directory signoff

# padcheck joins this target once it is written
check: gds lef
	@$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
