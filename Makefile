JOBS ?= $(shell nproc)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := pixel column_source bias ota sampler buffer comparator trim_dac
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/core.spice

.PHONY: all netlists sim model test clean crossings
all: netlists
netlists: $(NETLISTS)

# xschem comments out its top cell; the subcircuit is restored so that plain decks can include it
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(@D)/$*.raw.spice > $@
	@rm -f $(@D)/$*.raw.spice

build/netlist/core.spice: spice/core.sp build/netlist/pixel.spice build/netlist/comparator.spice build/netlist/trim_dac.spice
	cat $^ > $@

clean:
	rm -rf build

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

sim: netlists layout
	signoff sim signoff/column.toml row_cycle --corner tt

# the real-number model with its parameters from the blocks, against the column's sweep at tt
model: netlists layout
	signoff sim signoff/column.toml model --corner tt

# measurement tests, then sign-off of every configuration
test: netlists layout
	tclsh tests/run.tcl
	@status=0; \
	for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# layout: one Magic script draws and checks the pixel, the trim array and the core. Stdin is
# closed so that Magic cannot stop at its prompt.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > $(@D)/magic.log 2>&1 || { cat $(@D)/magic.log; exit 1; }
	@grep "drc errors" $(@D)/magic.log

# the shortest bench of each block at the crossings of the ranges, outside CI; writes doc/crossings.rst
crossings: netlists layout
	tclsh crossings/run.tcl $(JOBS)

# calibration logic: the self-checking bench and the reset test in Icarus, then the stock flow into build/flow
.PHONY: logic flow
logic:
	tclsh tests/logic/icarus.tcl cal_logic_tb failures clocks
	tclsh tests/logic/icarus.tcl cal_reset_tb unknown_outputs

flow:
	tclsh flow/cal_flow.tcl
