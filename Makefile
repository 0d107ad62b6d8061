# kagtac build: leaf netlists from xschem, the SAR logic for d_cosim, and the checks

XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/xschem/%.spice,$(SCHEMATICS))
RTL := rtl/sar_logic.sv

.PHONY: all netlists rtl check test signoff q2 crossings clean
all: netlists rtl build/tac_core.spice build/tac_core_drawn.spice build/layout/tac_core.gds

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; exit 1; }

# The integrator core in one netlist, for its own configuration
CORE_CELLS := drivers_p drivers_n rail_comp isrc_p isrc_n dump_reg integ ota
build/tac_core.spice: $(patsubst %,build/xschem/%.spice,$(CORE_CELLS)) spice/tac_core.spice
	cat $^ > $@

# Core layout from the Magic scripts. Magic writes rppd bodies without
# EXTBlock, so extblock.py adds it to the GDS afterwards.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
build/layout/tac_core.gds: $(wildcard layout/*.tcl) layout/extblock.py
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tac_core.tcl >build/layout/magic.log 2>&1
	@test -s $@ || { cat build/layout/magic.log; exit 1; }
	klayout -b -r layout/extblock.py -rd gds=$@

# The drawn core has real wires, so its LVS netlist leaves out the estimated loads
build/tac_core_drawn.spice: build/tac_core.spice
	grep -v cparasitic $< > $@

rtl: build/rtl/sar_logic.vvp

build/rtl/sar_logic.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

test: all
	tclsh tests/all.tcl

# Every configuration in signoff/ runs, even after one of them fails
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

# The measure run with q2 rising takes as long as the measure bench, so it has its own
# configuration and target. Its report stays in build/signoff/kagtac_q2.
q2: all
	signoff run sweeps/q2.toml

# Crossings of the ranges outside the locked corners, run once before the corners close
crossings: all
	signoff run crossings/kagtac_crossings.toml

clean:
	rm -rf build
