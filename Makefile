# gustwake: build and checks. `make` builds the co-simulation models that the decks load.
#   make cosim        Verilator models for ngspice's d_cosim (logic and bench controllers)
#   make logic-check  Icarus benches of the logic: tb_logic (and tb_dual) around the model, the reset test
#   make flow         both logic tops through the stock OpenROAD flow on sky130hd (scripts/flow.sh)
#   make model        modelcheck at the four corners: the model fitted, its delay and yield
#   make noisecal     one noisy transistor calibration at ff_hot replayed on the model (outside CI)
#   make datasheet-plots  doc/plots/{trim_transfer,noise_density,delay_overdrive,yield_histogram}.png
#   make gds          build/gds/CELL.gds for each drawn block and both tops (layout/gds.py)
#   make lef          build/lef/CELL.lef for both tops (Magic, layout/lef.tcl)
#   make sizing       regenerate the sizing tables (ngspice sweeps of the kit's devices)
#   make crossings    doc/crossings.md: the blocks' shortest benches at the crossings (outside CI)
#   make bias-plots   doc/plots/bias_wakeup_*.png; make layout-plots: doc/plots/layout_*.png
#   make mismatch     doc/mismatch.md: calib over 32 seeds at ff_hot and ss_hot (outside CI)
#   make drift        doc/drift.md: the calibrated threshold carried between ss_cold and ss_hot
#   make bigoffset    doc/bigoffset.md: calibration of offsets of about +12 and -7 mV (outside CI)
#   make dualcal      doc/dualcal.md: both channels of the two-channel top calibrated, 8 seeds (outside CI)
#   make main         the whole macro waking, calibrating and deciding at tt (function bench)
#   make plot         doc/plots/calibration_tt.png from the main job (needs matplotlib)
#   make test         pytest and logic-check
#   make signoff      signoff run on every configuration in signoff/ (scripts/signoff_all.sh)
#   make check        everything CI runs: test, then signoff (the README's test command)
SHELL := /bin/bash
ROOT  := $(abspath .)
COSIM := build/cosim
# Every Python step runs in a virtual environment under build/ (a system python3 may refuse pip);
# its bin leads PATH, so the benches' post scripts and command benches that signoff starts as
# "python3 ..." run in it too. The kit's default place is the one .ci/run takes.
VENV   := build/venv
PYTHON := $(ROOT)/$(VENV)/bin/python3
export PATH := $(ROOT)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

COSIM_SO := $(COSIM)/gustwake_cal_cosim.so $(COSIM)/gustwake_cal_dual_cosim.so \
            $(COSIM)/function_tb.so $(COSIM)/calib_tb.so $(COSIM)/threshold_ctrl.so \
            $(COSIM)/dual_tb.so $(COSIM)/crosstalk_ctrl.so
# The logic: both tops, their wrappers, the sequencer and the search engine
LOGIC    := rtl/cosim/gustwake_cal_cosim.v rtl/cosim/gustwake_cal_dual_cosim.v \
            rtl/gustwake_cal.sv rtl/gustwake_cal_dual.sv rtl/gustwake_cal_seq.sv \
            rtl/gustwake_cal_engine.sv

.PHONY: all cosim gds lef pin-map symbol-plots logic-check flow model noisecal datasheet-plots sizing main plot plotdeps bias-plots layout-plots crossings mismatch drift bigoffset dualcal test \
        signoff check tools pydeps clean
all: cosim

tools:
	@for t in ngspice verilator iverilog vvp signoff magic netgen klayout openroad yosys jq; do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t (see README, set-up)"; exit 1; }; done
	@test -d "$${PDK_ROOT:-/nonexistent}/sky130A" || { echo "missing kit: sky130A under PDK_ROOT"; exit 1; }

cosim: $(COSIM_SO)

# Python packages the project imports (pytest for the tests, numpy for the scripts, gdstk for the
# layouts), from PyPI into the virtual environment.
pydeps: $(VENV)/.deps

$(VENV)/.deps:
	@test -x $(PYTHON) || python3 -m venv $(VENV) \
	  || { echo "python3 -m venv failed: install python3-venv (Debian)"; exit 1; }
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest gdstk
	@touch $@

# vlnggen (shipped with ngspice) runs Verilator and builds a shared library for d_cosim in the
# current folder, named after the first .v file; -fpic only, never -march=native. "--" passes
# Verilator's options through ngspice.
VLNGGEN := ngspice -b -- vlnggen

# One recipe for every model: its sources are the rule's prerequisites, the model's own top
# first; the top module and the log are named after the model (LOGIC holds both wrappers).
define vlnggen
@mkdir -p $(COSIM) && rm -rf $@ $(basename $@)_obj_dir
cd $(COSIM) && $(VLNGGEN) --top-module $(notdir $(basename $@)) $(addprefix $(ROOT)/,$^) \
  > $(notdir $(basename $@)).log 2>&1 \
  || { cat $(notdir $(basename $@)).log; exit 1; }
@test -s $@ || { cat $(basename $@).log; echo "vlnggen made no $@"; exit 1; }
endef

$(COSIM)/gustwake_cal_cosim.so: $(LOGIC) | tools
	$(vlnggen)

$(COSIM)/gustwake_cal_dual_cosim.so: rtl/cosim/gustwake_cal_dual_cosim.v $(LOGIC) | tools
	$(vlnggen)

# A bench's d_cosim top joins the logic and the bench controller in one model.
$(COSIM)/%_tb.so: benches/cosim/%_tb.v benches/cosim/%_ctrl.v $(LOGIC) | tools
	$(vlnggen)

# The drift deck's top runs the calib controller with the override code from the deck.
$(COSIM)/drift_tb.so: benches/cosim/drift_tb.v benches/cosim/calib_ctrl.v $(LOGIC) | tools
	$(vlnggen)

# The dual_calib deck's top runs the calib controller once a channel beside the two-channel logic.
$(COSIM)/dual_calib_tb.so: benches/cosim/dual_calib_tb.v benches/cosim/calib_ctrl.v $(LOGIC) | tools
	$(vlnggen)

$(COSIM)/%.so: benches/cosim/%.v | tools
	$(vlnggen)

# The drawn blocks: layout/gds.py places the kit's Magic-generated devices and wires them (gdstk).
gds: pydeps | tools
	$(PYTHON) layout/gds.py

# Both tops' LEF from their GDS (CLASS BLOCK, pins on their metal, the rest obstruction), Magic
# headless with the kit's magicrc; not committed.
TOPS := gustwake gustwake_dual
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
lef: gds | tools
	@mkdir -p build/lef
	for c in $(TOPS); do rm -f build/lef/$$c.lef; \
	  CELL=$$c magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl > build/lef/$$c.log 2>&1; \
	  test -s build/lef/$$c.lef || { cat build/lef/$$c.log; echo "no build/lef/$$c.lef"; exit 1; }; done

logic-check: | tools
	scripts/logic_bench.sh
	@grep -qx "failures = 0" build/logic/tb_logic.log
	@grep -qx "unknown_outputs = 0" build/logic/tb_reset.log

# Both logic tops through the stock OpenROAD flow (sky130hd), one after the other, about 6 min on
# 2 cores.
flow: | tools
	scripts/flow.sh build/flow

# The model's parameters fitted from block runs at each corner, its delay at 1 mV against the
# transistors' and the calibration yield over 1000 draws of each top (the modelcheck bench, as CI
# runs it).
model: cosim gds pydeps
	signoff sim signoff/gustwake.toml modelcheck --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/model

# One transistor calibration with seeded noise of the comparator's input-referred size at ff_hot,
# replayed on the model (outside CI): modelcheck at ff_hot first, then the noisy calib deck.
noisecal: cosim gds pydeps
	rm -rf build/noisecal
	signoff sim signoff/gustwake.toml modelcheck --corner ff_hot --out build/noisecal/fit
	signoff sim noisecal/gustwake_noisecal.toml noisecal --corner ff_hot --samples 4 -j 4 --out build/noisecal/run

sizing: pydeps | tools
	$(PYTHON) sizing/sweep.py

main: cosim gds pydeps
	PYTHON=$(PYTHON) scripts/main_job.sh

# Plots take matplotlib from PyPI where missing.
plotdeps: pydeps
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check matplotlib

# The calibration plot of the README and datasheet, from the main job's waveforms.
plot: main plotdeps
	$(PYTHON) scripts/main_report.py build/main/spec/function/tt/function_wave.txt --vdd 1.8 \
	  --plot doc/plots/calibration_tt.png

test: cosim pydeps lef logic-check
	$(PYTHON) -m pytest -q tests; rc=$$?; if [ $$rc -ne 0 ] && [ $$rc -ne 5 ]; then exit $$rc; fi

signoff: cosim gds lef
	scripts/signoff_all.sh

# VBD and VBT waking from power-down at ss_cold and ff_hot (doc/plots/bias_wakeup_*.png).
bias-plots: plotdeps | tools
	signoff sim signoff/gustwake.toml biasup --corner ss_cold,ff_hot -j 2 --out build/biasup
	for c in ss_cold ff_hot; do $(PYTHON) scripts/plot_bias_wakeup.py build/biasup/spec/biasup/$$c/biasup_wave.txt \
	  --corner $$c --out doc/plots/bias_wakeup_$$c.png || exit 1; done

# The drawn blocks as small PNGs (doc/plots/layout_*.png), with KLayout's Python module (the
# Python that carries it, $$PYTHON_EXE, not the virtual environment).
# (top: the single-channel top gustwake; dual: gustwake_dual)
DRAWN := preamp latch inswitch bias trimdac top dual
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout-plots: gds
	for b in $(DRAWN); do c=gustwake_$$b; [ $$b = top ] && c=gustwake; \
	  $(KLAYOUT_PYTHON) layout/plot.py build/gds/$$c.gds doc/plots/layout_$$b.png || exit 1; done

# The datasheet's pin map of both tops, from their LEFs (scripts/lef_pins.py).
pin-map: lef pydeps
	$(PYTHON) scripts/lef_pins.py --write doc/datasheet.md $(TOPS:%=build/lef/%.lef)

# The tops' xschem symbols as PNGs (doc/plots/symbol_*.png): xschem writes an SVG of the symbol
# placed once, dark on white, and ImageMagick's convert draws it.
symbol-plots: | tools
	@mkdir -p build/symbol
	for c in $(TOPS); do \
	  printf 'v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\nC {%s} 0 0 0 0 {name=xmacro}\n' \
	    $(ROOT)/xschem/$$c.sym > build/symbol/$$c.sch; \
	  xschem --no_x -q --svg --plotfile build/symbol/$$c.svg build/symbol/$$c.sch > build/symbol/$$c.log 2>&1; \
	  test -s build/symbol/$$c.svg || { cat build/symbol/$$c.log; exit 1; }; \
	  sed -e '/^\.l0{/,/^}/ s/#000000/#ffffff/g' -e '/^\.l3{/,/^}/ s/#cccccc/#333333/g' \
	    -e '/^\.l4{/,/^}/ s/#[0-9a-f]\{6\}/#1a6b1a/g' -e 's/fill="#cccccc"/fill="#000000"/g' \
	    -e 's/<text /<text font-family="DejaVu Sans" /g' build/symbol/$$c.svg > build/symbol/$$c.light.svg; \
	  convert -density 60 -font DejaVu-Sans -background white build/symbol/$$c.light.svg -flatten -trim \
	    -bordercolor white -border 10 doc/plots/symbol_$$c.png || exit 1; done

# The datasheet's curves at the four corners, from trim and preamp runs and make model's run
# (about 4 min, 4 cores).
datasheet-plots: model plotdeps | tools
	rm -rf build/ds
	signoff sim signoff/gustwake.toml trim --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/ds/trim
	signoff sim signoff/gustwake.toml preamp --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/ds/preamp
	$(PYTHON) scripts/datasheet_plots.py trim build/ds/trim --out doc/plots/trim_transfer.png
	$(PYTHON) scripts/datasheet_plots.py noise build/ds/preamp --out doc/plots/noise_density.png
	$(PYTHON) scripts/datasheet_plots.py delay build/model --out doc/plots/delay_overdrive.png
	$(PYTHON) scripts/datasheet_plots.py yield build/model --out doc/plots/yield_histogram.png

# Each block's shortest bench at the crossings of the specification's ranges, outside CI
# (doc/crossings.md); JOBS simulations at a time (2).
crossings: cosim gds pydeps
	$(PYTHON) scripts/crossings.py --jobs $(or $(JOBS),2)

# The mismatch record, outside CI: the calib bench over 32 seeds at ff_hot and ss_hot, the
# corners with the largest raw offset and LSB; doc/mismatch.md names the run.
mismatch: cosim gds pydeps
	@mkdir -p build && $(PYTHON) scripts/runstamp.py > build/mismatch.commit
	signoff sim signoff/gustwake.toml calib --corner ff_hot,ss_hot --samples 32 --out build/mismatch
	$(PYTHON) scripts/mismatch_table.py build/mismatch doc/mismatch.md --corners ff_hot,ss_hot --samples 32 \
	  --note "From \`signoff sim signoff/gustwake.toml calib --corner ff_hot,ss_hot --samples 32\` at $$(cat build/mismatch.commit), ended on $$(date -u '+%F %H:%M UTC'); the preamp and latch extracted, the other blocks schematic, the logic in d_cosim. Seed k is the run's sample k."

# The drift record, outside CI: calib at ss_cold and ss_hot over 8 seeds, then each seed wakes at
# the other temperature with the code found there in override and its threshold is searched;
# JOBS simulations at a time (4).
drift: cosim gds pydeps $(COSIM)/drift_tb.so
	@mkdir -p build && $(PYTHON) scripts/runstamp.py > build/drift.commit
	rm -rf build/drift
	signoff sim signoff/gustwake.toml calib --corner ss_cold,ss_hot --samples 8 -j $(or $(JOBS),4) --out build/drift/calib
	signoff sim records/gustwake_records.toml drift_hot --corner ss_hot --samples 8 -j $(or $(JOBS),4) --out build/drift/hot
	signoff sim records/gustwake_records.toml drift_cold --corner ss_cold --samples 8 -j $(or $(JOBS),4) --out build/drift/cold
	$(PYTHON) scripts/drift_table.py build/drift/hot build/drift/cold doc/drift.md --samples 8 --dtemp 165 \
	  --note "From \`make drift\` at $$(cat build/drift.commit), ended on $$(date -u '+%F %H:%M UTC'): \`signoff sim signoff/gustwake.toml calib --corner ss_cold,ss_hot --samples 8\`, then the benches drift_hot and drift_cold of records/gustwake_records.toml (scripts/drift.py); the preamp and latch extracted, the other blocks schematic, the logic in d_cosim. Seed k is each run's sample k. ss_cold and ss_hot differ in temperature only (1.62 V, slow transistors, high passives)."

# Calibration of large offsets, outside CI: the calib bench with a bench current sink of 20 uA on OP
# (about +12 mV) and 9 uA on ON (about -7 mV), 3 seeds at ss_hot and ff_hot.
BIGOFF := ss_hot_ioff_20u,ss_hot_ioff_-9u,ff_hot_ioff_20u,ff_hot_ioff_-9u
bigoffset: cosim gds pydeps
	@mkdir -p build && $(PYTHON) scripts/runstamp.py > build/bigoffset.commit
	signoff sim records/gustwake_records.toml calib_offset --corner ss_hot,ff_hot --at ioff=20u,-9u --samples 3 -j 4 --out build/bigoffset
	$(PYTHON) scripts/mismatch_table.py build/bigoffset doc/bigoffset.md --bench calib_offset --corners $(BIGOFF) --samples 3 \
	  --title "Large-offset record: calibration of offsets of about +12 and -7 mV" \
	  --note "From \`signoff sim records/gustwake_records.toml calib_offset --corner ss_hot,ff_hot --at ioff=20u,-9u --samples 3\` at $$(cat build/bigoffset.commit), ended on $$(date -u '+%F %H:%M UTC'); the calib bench with a kit NMOS mirror sinking ioff from OP (ioff > 0) or ON (ioff < 0); the preamp and latch extracted, the other blocks schematic, the logic in d_cosim. Seed k is the run's sample k; the raw offset is the bench's plus the macro's own."

# The two-channel calibration record, outside CI: both channels of the two-channel top with
# mismatch, each channel's threshold at code 0 and after calibration, 8 seeds at ss_hot and ff_hot
# (16 runs, 4 at once); doc/dualcal.md names the run.
dualcal: cosim gds pydeps $(COSIM)/dual_calib_tb.so
	@mkdir -p build && $(PYTHON) scripts/runstamp.py > build/dualcal.commit
	rm -rf build/dualcal
	signoff sim records/gustwake_records.toml dual_calib --corner ss_hot,ff_hot --samples 8 -j 4 --out build/dualcal
	$(PYTHON) scripts/dualcal_table.py build/dualcal doc/dualcal.md --corners ss_hot,ff_hot --samples 8 \
	  --note "From \`make dualcal\`: \`signoff sim records/gustwake_records.toml dual_calib --corner ss_hot,ff_hot --samples 8 -j 4\` at $$(cat build/dualcal.commit), ended on $$(date -u '+%F %H:%M UTC'); the preamps and latches extracted, the other blocks schematic, the logic in d_cosim. Seed k is the run's sample k."

check: test signoff

clean:
	rm -rf build
