# kagtac build: leaf netlists from xschem, the SAR logic for d_cosim, and the checks

XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/xschem/%.spice,$(SCHEMATICS))
RTL := rtl/sar_logic.sv

.PHONY: all netlists rtl check test signoff q2 clean
all: netlists rtl

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; exit 1; }

rtl: build/rtl/sar_logic.vvp

build/rtl/sar_logic.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

test: all
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/kagtac.toml

check: test signoff

# The measure run with q2 rising takes as long as the measure bench, so it has its own
# configuration and target. Its report stays in build/signoff/kagtac_q2.
q2: all
	signoff run sweeps/q2.toml

clean:
	rm -rf build
