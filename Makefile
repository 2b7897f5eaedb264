# Prefilter build: xschem netlists of the leaf cells, the calibration logic for d_cosim, tests

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := ptat dac bias splitter integrator expander replica interface
NETLISTS := $(CELLS:%=build/cells/%.spice)
RTL := rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.sv

.PHONY: all cells rtl test pytest signoff system logic clean

all: cells rtl

cells: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { echo "bad netlist $@"; rm -f $@; exit 1; }

rtl: build/rtl/cal_ctrl.vvp

build/rtl/cal_ctrl.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s cal_ctrl_cosim $(RTL)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

test: pytest signoff

system: all
	signoff sim signoff/prefilter.toml system --corner tt

logic:
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/cal_ctrl_tb rtl/cal_ctrl.sv rtl/tb/cal_ctrl_tb.sv
	vvp -n build/rtl/cal_ctrl_tb | grep -E '^(cases|failures) = '
	iverilog -g2012 -Wall -o build/rtl/cal_ctrl_reset_tb rtl/cal_ctrl.sv rtl/tb/cal_ctrl_reset_tb.sv
	vvp -n build/rtl/cal_ctrl_reset_tb | grep -E '^unknown_outputs = '

clean:
	rm -rf build
