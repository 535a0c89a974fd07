XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := ag_cell ag_cell_a mirror_bank sf_buffer w_clamp clamp_bias lead_bias lead
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
LVS_LEAVES := $(LEAVES:%=build/lvs/%.spice)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/biquad.toml
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: all test pytest signoff typical blocks plots sweep crossings clean lvs layout extracted layout-plot layout-check signoff-vdga flow rtl logic

all: $(NETLISTS) lvs layout extracted

build/xschem/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :[pwd]/cells' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# LVS netlists: components marked lvs_ignore (well junctions) are left out
build/lvs/%.spice: cells/%.sch
	@mkdir -p build/lvs $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set lvs_ignore 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :[pwd]/cells' -o build/lvs $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# lead_bias holds the servo's replica unit, whose schematic xschem reads from cells/
build/xschem/lead_bias.spice build/lvs/lead_bias.spice: cells/ag_rep.sch

# The drawn VDGA is matched against one file with every subcircuit it uses.
VDGA_PARTS := cells/vdga.spice cells/ccva.spice build/lvs/ag_cell.spice build/lvs/ag_cell_a.spice build/lvs/w_clamp.spice build/lvs/lead.spice
build/lvs/vdga.spice: $(VDGA_PARTS)
	cat $(VDGA_PARTS) > $@

lvs: build/lvs/vdga.spice $(LVS_LEAVES)

# The filter's benches simulate signoff's own extraction of the drawn VDGA with each device's
# fingers merged, which keeps every wiring capacitance and runs several times faster.
extracted: build/extracted/vdga_merged.spice

build/extracted/vdga_merged.spice: build/layout/vdga.mag build/lvs/vdga.spice scripts/merge_fingers.py
	signoff extract signoff/vdga.toml vdga
	$(PYTHON) scripts/merge_fingers.py build/extracted/vdga.spice > $@.part
	mv $@.part $@

layout: build/layout/vdga.mag

build/layout/vdga.mag: layout/vdga.tcl layout/ag_unit.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/*.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/vdga.tcl > magic.log 2>&1
	@test -s build/layout/vdga.gds || { echo "magic wrote no layout, see build/layout/magic.log"; exit 1; }

# Magic passes a deep n-well with no tap and an untied substrate through DRC and LVS; the
# extracted netlist names them (Rfloat, untied_substrate), so the check reads it.
layout-check: layout lvs
	signoff extract signoff/vdga.toml vdga
	@test -s build/extracted/vdga.spice
	@! grep -n 'Rfloat\|untied_substrate' build/extracted/vdga.spice || { echo "floating well or untied substrate in the drawn vdga"; exit 1; }
	@echo "every well and the substrate are tied"

signoff-vdga: layout lvs
	signoff run signoff/vdga.toml -j 2

layout-plot: layout
	$(KLAYOUT_PYTHON) scripts/plot_layout.py build/layout/vdga.gds doc/vdga_layout.png

test: pytest layout-check signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)
	signoff run signoff/vdga.toml

# The Q decoder and the reset codes are typed out from the code table. Nothing else remakes
# them, so that the logic bench judges the committed RTL.
rtl:
	$(PYTHON) scripts/qdecode_sv.py benches/codes.inc rtl

logic:
	signoff sim $(CONFIG) logic --corner tt

# the filter's main job at typical: the three modes and the tuning figures
typical: all
	$(PYTHON) -m pip install -q numpy
	signoff sim $(CONFIG) modes tune --corner tt

blocks: all
	signoff sim $(CONFIG) ag_gm ag_hd ag_phase bank_dc bank_noise buf_ac buf_thd ccva_w ccva_range lead --corner tt
	signoff sim $(CONFIG) ag_rz --corner tt
	signoff sim $(CONFIG) ag_rz --corner ss_hot
	signoff sim $(CONFIG) ag_rz ag_cascodes ag_window bank_dc --corner ss_cold
	signoff sim $(CONFIG) ag_cascodes --corner tt
	signoff sim $(CONFIG) bank_dc --corner ff_hot

# datasheet plots from two named runs. Each code plot shows tt and the two corners where its
# figure lies furthest out over the five: ss_hot and ff_cold bound f0 at every code, ss_cold and
# ff_hot bound Q.
PLOT_RUNS := build/plots
plots: all layout-plot
	$(PYTHON) -m pip install -q matplotlib
	signoff sim $(CONFIG) sweep --corner tt,ss_hot,ff_cold,ss_cold,ff_hot --out $(PLOT_RUNS)/sweep -j 2
	signoff sim $(CONFIG) modes noise thd --corner tt --out $(PLOT_RUNS)/tt -j 2
	$(PYTHON) scripts/plot_f0.py $(PLOT_RUNS)/sweep doc/f0_codes.png tt ss_hot ff_cold
	$(PYTHON) scripts/plot_q.py $(PLOT_RUNS)/sweep doc/q_codes.png tt ss_cold ff_hot
	$(PYTHON) scripts/plot_modes.py $(PLOT_RUNS)/tt doc/modes_tt.png tt
	$(PYTHON) scripts/plot_noise.py $(PLOT_RUNS)/tt doc/noise_tt.png tt
	$(PYTHON) scripts/plot_thd.py $(PLOT_RUNS)/tt doc/thd_tt.png tt
	$(PYTHON) scripts/plot_sweep.py runs/sweep/summary.json doc/model_sweep.png

# every code under mismatch from the model: block parameters at tt and the two corners that
# bound Q, without mismatch and over 30 samples, the transistors' Q at the Q = 2 code over the
# f0 codes, then the model's draws; the table and its summary are committed under runs/sweep
SWEEP_RUNS := build/sweep
sweep: all
	signoff sim runs/sweep.toml model_parameters q2_codes --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out $(SWEEP_RUNS)/nominal
	signoff sim runs/sweep.toml model_parameters --corner tt,ss_cold,ff_hot --samples 30 -j 6 --out $(SWEEP_RUNS)/mismatch
	@# q2 exits non-zero on the rows it misses (q2_top at ff_hot); the sweep reads its tables and counts them
	-signoff sim runs/sweep.toml q2 --corner tt,ss_cold,ff_hot --samples 30 -j 6 --out $(SWEEP_RUNS)/mismatch_q2
	@mkdir -p runs/sweep
	$(PYTHON) -m jamb_biquad.sweep $(SWEEP_RUNS)/nominal $(SWEEP_RUNS)/mismatch runs/sweep/results.txt runs/sweep/summary.json $(SWEEP_RUNS)/mismatch_q2
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/plot_sweep.py runs/sweep/summary.json doc/model_sweep.png

# crossings of the operating ranges, outside CI: the shortest bench of each block and the
# filter's q2 (30 samples), tune and thd
CROSSING_BENCHES := ag_window bank_dc buf_ac ccva_w lead q2 tune thd
crossings: all
	-signoff sim runs/crossings.toml $(CROSSING_BENCHES) --corner ss_cold,ss_hot --at vdd=3.6 --out build/crossings/ss_3v6
	-signoff sim runs/crossings.toml $(CROSSING_BENCHES) --corner ff_cold,ff_hot --at vdd=3.0 --out build/crossings/ff_3v0
	-signoff sim runs/crossings.toml $(CROSSING_BENCHES) --corner ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,ff_hot_high_rc --out build/crossings/passives
	-signoff sim signoff/vdga.toml vdga_phase --corner ss_cold,ss_hot --at vdd=3.6 --out build/crossings/vdga_ss_3v6
	-signoff sim signoff/vdga.toml vdga_phase --corner ff_cold,ff_hot --at vdd=3.0 --out build/crossings/vdga_ff_3v0

# the code register through the stock OpenROAD flow, then OpenSTA at the slow and fast corners
flow:
	bash scripts/flow.sh build/flow

clean:
	rm -rf build
