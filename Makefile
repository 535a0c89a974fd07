XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := ag_cell mirror_bank sf_buffer w_clamp clamp_bias lead_bias lead
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/biquad.toml
PYTHON ?= python3

.PHONY: all test pytest signoff typical blocks plots clean

all: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# the filter's main job at typical: the three modes and the tuning figures
typical: all
	signoff sim $(CONFIG) modes tune --corner tt

blocks: all
	signoff sim $(CONFIG) ag_gm ag_hd bank_dc bank_noise buf_ac buf_thd ccva_w --corner tt
	signoff sim $(CONFIG) ag_rz --corner tt
	signoff sim $(CONFIG) ag_rz --corner ss_hot
	signoff sim $(CONFIG) ag_window --corner ss_cold

plots: all
	signoff sim $(CONFIG) modes --corner tt
	$(PYTHON) scripts/plot_modes.py build/signoff/biquad.sim.modes/spec/modes/tt doc/modes_tt.png

clean:
	rm -rf build
