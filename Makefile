# gustwake: build and checks. `make` builds the co-simulation models that the decks load.
#   make cosim        Verilator models for ngspice's d_cosim (logic and bench controllers)
#   make logic-check  Icarus bench of the calibration search against an ideal comparator
#   make sizing       regenerate the sizing tables (ngspice sweeps of the kit's devices)
#   make main         the whole macro waking, calibrating and deciding at tt (function bench)
#   make plot         docs/plots/calibration_tt.png from the main job (needs matplotlib)
#   make test         pytest and logic-check
#   make signoff      signoff run on every configuration in signoff/
#   make check        everything CI runs: test, then signoff (the README's test command)
SHELL := /bin/bash
ROOT  := $(abspath .)
COSIM := build/cosim
PYTHON ?= python3

COSIM_SO := $(COSIM)/gustwake_cal_cosim.so $(COSIM)/function_tb.so $(COSIM)/calib_tb.so \
            $(COSIM)/threshold_ctrl.so
LOGIC    := rtl/cosim/gustwake_cal_cosim.v rtl/gustwake_cal.sv

.PHONY: all cosim logic-check sizing main plot test signoff check tools pydeps clean
all: cosim

tools:
	@for t in ngspice verilator iverilog vvp signoff; do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t (see README, set-up)"; exit 1; }; done
	@test -d "$${PDK_ROOT:-/nonexistent}/sky130A" || { echo "missing kit: sky130A under PDK_ROOT"; exit 1; }

cosim: $(COSIM_SO)

# Python packages the project imports (pytest for the tests, numpy for the scripts), from PyPI
# where missing.
pydeps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest

# vlnggen (shipped with ngspice) runs Verilator and builds a shared library for d_cosim in the
# current folder, named after the first .v file; -fpic only, never -march=native.
VLNGGEN := ngspice -b vlnggen

# One recipe for every model: its sources are the rule's prerequisites, the logic first where it
# is the model itself; the log is named after the model.
define vlnggen
@mkdir -p $(COSIM) && rm -rf $@ $(basename $@)_obj_dir
cd $(COSIM) && $(VLNGGEN) $(addprefix $(ROOT)/,$^) > $(notdir $(basename $@)).log 2>&1 \
  || { cat $(notdir $(basename $@)).log; exit 1; }
@test -s $@ || { cat $(basename $@).log; echo "vlnggen made no $@"; exit 1; }
endef

$(COSIM)/gustwake_cal_cosim.so: $(LOGIC) | tools
	$(vlnggen)

# A bench's d_cosim top joins the logic and the bench controller in one model.
$(COSIM)/%_tb.so: benches/cosim/%_tb.v benches/cosim/%_ctrl.v $(LOGIC) | tools
	$(vlnggen)

$(COSIM)/%.so: benches/cosim/%.v | tools
	$(vlnggen)

logic-check: | tools
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/tb_cal_rounding tests/logic/tb_cal_rounding.sv rtl/gustwake_cal.sv
	vvp -n build/logic/tb_cal_rounding | tee build/logic/tb_cal_rounding.log
	@grep -q "^failures = 0$$" build/logic/tb_cal_rounding.log

sizing: | tools
	$(PYTHON) sizing/sweep.py

main: cosim pydeps
	signoff sim signoff/gustwake.toml function --corner tt --out build/main
	$(PYTHON) scripts/main_report.py build/main/spec/function/tt/function_wave.txt --vdd 1.8

# The calibration plot of the README and datasheet, from the main job's waveforms.
plot: main
	$(PYTHON) scripts/main_report.py build/main/spec/function/tt/function_wave.txt --vdd 1.8 \
	  --plot docs/plots/calibration_tt.png

test: cosim pydeps logic-check
	$(PYTHON) -m pytest -q tests; rc=$$?; if [ $$rc -ne 0 ] && [ $$rc -ne 5 ]; then exit $$rc; fi

signoff: cosim
	@set -o pipefail; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  signoff run $$c 2>&1 | tee build/$$(basename $$c .toml).signoff.log; \
	  last=$$(tail -n 1 build/$$(basename $$c .toml).signoff.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$c: $$last"; exit 1;; esac; \
	done

check: test signoff

clean:
	rm -rf build
