# ----------------------------------------------------------------------------
# Makefile   fogsar build, benches and tests
# ----------------------------------------------------------------------------
CONFIG     := signoff/fogsar.toml
PAIR       := signoff/bootswitch_pair.toml
ARRAY      := signoff/cdac.toml
COMPARATOR := signoff/comparator.toml
RUNS       := benches/runs.toml
COSIM      := build/cosim/sar_ctrl_cosim.so
RTL        := rtl/sar_ctrl_cosim.v rtl/sar_ctrl.sv
VENV       := build/venv
BASE_PY    := $(firstword $(wildcard /usr/bin/python3) python3)
PYTHON_EXE ?= /opt/eda/bin/python3

# Post scripts run as python3 from the venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv cosim layout picture convert residue residue-model zero-cross convert-mismatch test signoff unitcap \
        offset-corners crossings record plots flow flow-spice clean

all: venv cosim

# Python environment
venv: $(VENV)/.ready

$(VENV)/.ready:
	$(BASE_PY) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest
	touch $@

# Controller for d_cosim
cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f $(COSIM) || { cat build/cosim/vlnggen.log; exit 1; }

# Switch pair, capacitor array and comparator, drawn by their scripts with
# KLayout's Python. Always rerun, so a patched copy of a script is never
# shadowed by an older GDS.
layout:
	$(PYTHON_EXE) layout/bootswitch_pair.py
	$(PYTHON_EXE) layout/cdac.py
	$(PYTHON_EXE) layout/comparator.py

picture: layout
	$(PYTHON_EXE) layout/plot_layout.py bootswitch_pair
	$(PYTHON_EXE) layout/plot_layout.py cdac
	$(PYTHON_EXE) layout/plot_layout.py comparator

# Eight DC inputs at the typical corner
convert: venv cosim layout
	signoff sim $(CONFIG) convert --corner tt

# MIM unit mismatch at three sizes
unitcap: venv
	python3 benches/gen_unitcap.py
	signoff sim $(CONFIG) unitcap --corner tt

# Runs outside CI, recorded in the design notes
JOBS     ?= 1
CROSSING := startup sampler offset comparator_timing dac

# Comparator offset sigma at the cold and hot extremes, 30 samples each
offset-corners: venv
	status=0; \
	for corner in ss_cold ff_hot; do \
	  signoff sim $(CONFIG) offset --corner $$corner --samples 30 -j $(JOBS) \
	    --out build/offset-corners/$$corner || status=1; \
	done; \
	exit $$status

# Each block's shortest bench where process, supply and passives cross. Every
# corner is run even when one misses a row, and the target fails at the end.
crossings: venv cosim layout
	status=0; \
	for corner in ss_cold_lowrc ss_hot_lowrc ff_hot_highrc; do \
	  signoff sim benches/crossings.toml $(CROSSING) --corner $$corner -j $(JOBS) \
	    --out build/crossings/$$corner || status=1; \
	done; \
	signoff sim $(CONFIG) $(CROSSING) --corner ff_hot --at vdd=1.62 -j $(JOBS) \
	  --out build/crossings/ff_hot_1v62 || status=1; \
	exit $$status

# Residue run of 35 inputs over +-0.75 V in five blocks, then the overrange block
residue: venv cosim layout
	signoff sim $(RUNS) residue --corner tt --at block=0,1,2,3,4 -j $(JOBS) --out build/runs/residue
	signoff sim $(RUNS) residue --corner tt --at block=5 --out build/runs/overrange
	python3 -m fogsar.residue build/runs/residue build/runs/overrange

# Ramp through zero at the sampling edge, at the three corners
zero-cross: venv layout
	status=0; \
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) zero_cross --corner $$corner --out build/runs/zero_cross/$$corner || status=1; \
	done; \
	exit $$status

# Convert bench with mismatch, five fixed seeds at tt
convert-mismatch: venv cosim layout
	signoff sim $(RUNS) convert --corner tt --samples 5 -j $(JOBS) --out build/runs/convert_mismatch

# Residue run through the model built from the tt block runs
MODEL_RUN ?= build/runs/model_tt

residue-model: venv layout
	signoff sim $(CONFIG) model --corner tt --out $(MODEL_RUN) \
	  || echo "residue-model: the model run missed a row, its log is in $(MODEL_RUN)"
	python3 -m fogsar.residue --model build/runs/residue $(MODEL_RUN)

# Record of 64 points at -1 dBFS in eight segments, compared code by code with
# the model of the same corner. A model row missed at the corner (the
# top-plate parasitic, on the pending list) does not stop the comparison,
# which fails by itself when the model run left no parameters. Every corner
# is run even when one fails, and the target fails at the end.
RECORD_CORNERS  ?= tt ff_hot
RECORD_SEGMENTS := 0,1,2,3,4,5,6,7

record: venv cosim layout
	status=0; \
	for corner in $(RECORD_CORNERS); do \
	  out=build/runs/record/$$corner; \
	  signoff sim $(CONFIG) model --corner $$corner --out $$out/model \
	    || echo "record: the model run at $$corner missed a row, its log is in $$out/model"; \
	  signoff sim $(RUNS) record --corner $$corner --at segment=$(RECORD_SEGMENTS) -j $(JOBS) \
	    --out $$out/segments || status=1; \
	  python3 -m fogsar.record $$out/segments $$out/model || status=1; \
	done; \
	exit $$status

# Datasheet plots from recorded run folders. The residue and record plots are
# made only when their runs exist, because those take 9 to 30 minutes.
SAMPLER_RUN ?= build/sheet/sampler_ss_cold
CONVERT_RUN ?= build/sheet/convert_tt
UNITCAP_RUN ?= build/sheet/unitcap_tt
YIELD_RUN   ?= build/sheet/yield
RESIDUE_RUN ?= build/runs/residue
RECORD_RUN  ?= build/runs/record/tt/segments
MODEL_SHEET ?= build/sheet/model_ff_hot

plots: venv
	python3 doc/plots/plot_spectrum.py $(SAMPLER_RUN)
	python3 doc/plots/plot_model_spectrum.py $(MODEL_SHEET)
	python3 doc/plots/plot_codes.py $(CONVERT_RUN)
	python3 doc/plots/yield_curve.py $(YIELD_RUN)
	python3 doc/plots/plot_yield.py $(YIELD_RUN) $(UNITCAP_RUN)
	if [ -d $(RESIDUE_RUN) ]; then \
	  python3 doc/plots/plot_residue.py $(RESIDUE_RUN); \
	else \
	  echo "plots: no residue run in $(RESIDUE_RUN), doc/residue_codes.png not made"; \
	fi
	if [ -d $(RECORD_RUN) ]; then \
	  python3 doc/plots/plot_record.py $(RECORD_RUN); \
	else \
	  echo "plots: no record run in $(RECORD_RUN), doc/record_tt.png not made"; \
	fi

# Controller through the stock flow on sky130hd
flow: venv
	sh flow/run_flow.sh

# Routed controller as a kit-cell subcircuit, committed in flow/
flow-spice: flow
	python3 flow/gen_spice.py build/flow

# Unit tests, then the four sign-off configurations side by side. The
# converter's benches take all cores but two, so that the layout checks and
# runs of the drawn blocks overlap them. Every configuration runs
# to its end, its log is printed, and the target fails if any failed.
CORES := $(shell nproc)
MAIN  := $(shell n=$(CORES); echo $$(( n > 3 ? n - 2 : 1 )))

test: venv cosim layout
	python3 -m pytest -q tests
	mkdir -p build/ci
	status=0; \
	signoff run $(CONFIG) -j $(MAIN) > build/ci/fogsar.log 2>&1 & main=$$!; \
	signoff run $(ARRAY) -j 1 > build/ci/cdac.log 2>&1 & array=$$!; \
	signoff run $(PAIR) -j 1 > build/ci/bootswitch_pair.log 2>&1 & pair=$$!; \
	signoff run $(COMPARATOR) -j 1 > build/ci/comparator.log 2>&1 & comparator=$$!; \
	wait $$array || status=1; cat build/ci/cdac.log; \
	wait $$pair || status=1; cat build/ci/bootswitch_pair.log; \
	wait $$comparator || status=1; cat build/ci/comparator.log; \
	wait $$main || status=1; cat build/ci/fogsar.log; \
	exit $$status

clean:
	rm -rf build
