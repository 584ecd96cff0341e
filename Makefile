# ==============================================================================
# Makefile -- tests, sign-off and the main run of schist-shaper
# ==============================================================================

VENV     ?= .venv
PYTHON   := $(abspath $(VENV))/bin/python
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PDK_ROOT ?= /opt/pdk
GDS      := build/gds/csa_core.gds

# The post scripts of the benches call python3, which must be the one with numpy.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all check test gds extract layout-plot signoff run enc-floor crossings clean

all: check

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: $(VENV)/.installed
	$(PYTHON) -m pytest tests -q

# Drawn cells
gds: $(GDS)

build/gds/%.gds: layout/%.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $<

# Magic's extraction has one transistor a finger, which slows every channel
# bench about eight times, so the sign-off simulates it with parallel fingers merged.
extract: $(VENV)/.installed gds
	signoff extract signoff/csa_core.toml csa_core -D merged=
	$(PYTHON) tools/merge_fingers.py build/extracted/csa_core.spice build/extracted/csa_core.merged.spice --schematic ip/csa_core.spice

layout-plot: $(GDS)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot_csa_core.py

signoff: $(VENV)/.installed extract
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

# Main job: both specification modes at tt, with ENC
# signoff sim exits non-zero while a row is missed, which is no failure here.
run: $(VENV)/.installed
	-signoff sim signoff/channel.toml function enc_a enc_b --corner tt
	$(PYTHON) tools/plot_pulses.py build/signoff/channel.sim.function+enc_a+enc_b/spec/function/tt doc/plots/pulses_tt.png

# Floor of the input pair, the detector resistance and Rf, recorded in runs/
enc-floor: $(VENV)/.installed
	$(PYTHON) tools/enc_floor.py --out runs/enc-floor.md

# Block benches at the corner crossings, recorded in runs/
crossings: $(VENV)/.installed
	$(PYTHON) tools/crossings.py --out runs/crossings.md

clean:
	rm -rf build
