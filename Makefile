# ----------------------------------------------------------------------------
# Makefile   fogsar build, benches and tests
# ----------------------------------------------------------------------------
CONFIG  := signoff/fogsar.toml
COSIM   := build/cosim/sar_ctrl_cosim.so
RTL     := rtl/sar_ctrl_cosim.v rtl/sar_ctrl.sv
PYTHON  ?= python3

.PHONY: all cosim convert test signoff unitcap clean

all: cosim

# Controller for d_cosim
cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f $(COSIM) || { cat build/cosim/vlnggen.log; exit 1; }

# Eight DC inputs at the typical corner
convert: cosim
	signoff sim $(CONFIG) convert --corner tt

# MIM unit mismatch at three sizes
unitcap:
	$(PYTHON) benches/gen_unitcap.py
	signoff sim $(CONFIG) unitcap --corner tt

# Unit tests, then the whole sign-off
test: cosim
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build
