# outphase-hold build and checks. `make test` is the command that CI runs.

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/outphase_hold.toml

.PHONY: all rtl layout layout-plot check pytest signoff pending test spectrum clean

all: rtl

# SEQUENCER IMAGE FOR D_COSIM
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# SAMPLER LAYOUT (PYTHON_EXE must have the klayout module)
layout:
	mkdir -p build/layout
	$(PYTHON_EXE) layout/sampler.py build/layout/sampler.gds

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/sampler.gds doc/sampler_layout.png \
		$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# TESTS
pytest:
	$(PYTHON) -m pytest -q

signoff: rtl
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: rtl pytest signoff pending

# MAIN JOB: spectrum at the typical corner, with its plot
spectrum: rtl
	signoff sim $(CONFIG) spectrum --corner tt
	cp build/signoff/outphase_hold.sim.spectrum/spec/spectrum/tt/spectrum.png build/spectrum_tt.png
	@echo "wrote build/spectrum_tt.png"

clean:
	rm -rf build
