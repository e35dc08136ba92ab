# sram256 -- build, tests, one bench at one corner, and the whole sign-off.
#   make build                 compile the calibration RTL for the macro bench (d_cosim on Icarus)
#   make layout                draw the read column's GDS (layout/rcol.py)
#   make test                  tests of the measurement code and the cal logic's own Icarus test
#   make sim BENCH=macro CORNER=tt   one bench at one corner (signoff sim)
#   make flow                  the cal logic through the stock OpenROAD flow (flow/run.sh, into build/flow)
#   make signoff               signoff run on every configuration in signoff/
#   make gen                   retype the generated netlists and stimulus
#   make crossings             outside CI: the short benches and the macro at the four crossings
#   make macro-mismatch        outside CI: the macro at ss and fs, 3 fixed-seed mismatch samples each
#   make trim-drift            outside CI: one die trimmed cold at 1.62 V and read hot at 1.98 V, and back
#   make plots                 the datasheet's PNGs in doc/ from a signoff run folder (RUN), matplotlib from PyPI
CONFIG ?= signoff/sram256.toml
BENCH ?= macro
# Cores for signoff run: each macro point holds about 4 GB in ngspice (the kit's models cost about 0.8 MB
# a device instance, about 4,900 devices), so 8 at once would exceed this 23 GB machine; 5 fit, and the
# column's runs (about 0.25 GB each) take the other 3 cores.
SIGNOFF_JOBS ?= 5
COLUMN_JOBS ?= 3
SWEEP_JOBS ?= 5
CORNER ?= tt
PYTHON ?= python3
IVERILOG ?= iverilog
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
# plots: the run folder that make signoff leaves, a venv under build/ for matplotlib
RUN ?= build/signoff/sram256
PLOT_LABEL ?= make signoff
PLOT_OPTIONS ?=
PLOT_ENV ?= build/plotenv

.PHONY: all build layout gen test sim flow signoff crossings macro-mismatch trim-drift plots clean
all: build layout

build: build/sram256_cal.vvp

layout: build/rcol.gds

build/rcol.gds: layout/rcol.py
	mkdir -p build
	$(KLAYOUT_PYTHON) layout/rcol.py $@

doc/rcol_layout.png: build/rcol.gds doc/rcol_layout.py
	$(KLAYOUT_PYTHON) doc/rcol_layout.py build/rcol.gds $@

build/sram256_cal.vvp: rtl/sram256_cal.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

gen:
	$(PYTHON) scripts/gen_array.py
	$(PYTHON) scripts/gen_rowdec.py
	$(PYTHON) scripts/gen_refladder.py
	$(PYTHON) scripts/macro_stim.py

build/cal_tb.vvp: tests/cal_tb.sv rtl/sram256_cal.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ tests/cal_tb.sv rtl/sram256_cal.sv

test: build build/cal_tb.vvp
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v
	vvp -n build/cal_tb.vvp | tee build/cal_tb.log
	grep -q '^failures = 0$$' build/cal_tb.log

sim: build layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

flow:
	bash flow/run.sh

# The column's configuration runs beside the macro's on the cores that the macro points leave free.
signoff: build layout
	@rc=0; signoff run -j $(COLUMN_JOBS) signoff/rcol.toml > build/signoff_rcol.log 2>&1 & col=$$!; \
	  signoff run -j $(SIGNOFF_JOBS) signoff/sram256.toml || rc=1; \
	  wait $$col || rc=1; cat build/signoff_rcol.log; exit $$rc

crossings: build layout
	signoff run -j $(SWEEP_JOBS) signoff/sweeps/crossings.toml

macro-mismatch: build layout
	signoff run -j $(SWEEP_JOBS) signoff/sweeps/macro_mismatch.toml

trim-drift: build layout
	@rc=0; signoff sim -j 2 --out build/trim_drift signoff/sweeps/trim_drift.toml macro || rc=1; \
	  $(PYTHON) scripts/trim_drift.py build/trim_drift/spec/macro/tt_cold_low 1.62 \
	    build/trim_drift/spec/macro/tt_hot_high 1.98 || rc=1; exit $$rc

$(PLOT_ENV)/installed:
	rm -rf $(PLOT_ENV)
	$(PYTHON) -m venv $(PLOT_ENV)
	$(PLOT_ENV)/bin/python -m pip install -q 'matplotlib>=3.7,<4'
	touch $@

plots: $(PLOT_ENV)/installed doc/rcol_layout.png
	$(PLOT_ENV)/bin/python doc/plots.py $(RUN) doc --label "$(PLOT_LABEL)" $(PLOT_OPTIONS)

clean:
	rm -rf build
