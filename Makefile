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

.PHONY: all check test gds extract layout-plot signoff run enc-floor prelayout-bound crossings enc-sweep \
        sar-sampling supply linearity-sweep pileup clean

all: check

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --only-binary=:all: -r requirements.txt
	touch $@

test: $(VENV)/.installed
	$(PYTHON) -m pytest tests -q

# Drawn cells
gds: $(GDS)

build/gds/%.gds: layout/%.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $<

# Magic's extraction has one transistor a finger, which slows every channel
# bench about eight times, so the sign-off simulates it with parallel fingers
# merged (w/N, ng=1, m=N). -D csa_core_netlist=build/extracted/csa_core.spice
# runs a channel bench on Magic's own netlist instead.
extract: $(VENV)/.installed gds
	signoff extract signoff/csa_core.toml csa_core -D merged=
	$(PYTHON) tools/merge_fingers.py build/extracted/csa_core.spice build/extracted/csa_core.merged.spice --schematic ip/csa_core.spice

layout-plot: $(GDS)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot_csa_core.py

signoff: $(VENV)/.installed extract
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

# Main job: the four combinations of range and pol at tt, and ENC of the two
# modes at 27 and 85 C, with the CSA core extracted from its layout.
# signoff sim exits non-zero while a row such as enc_a is missed, so its output
# goes to build/run.log and tools/run_table.py decides success from the
# figures: it prints the table, and exits non-zero with the reason when a
# figure is missing.
# The plot fails on a missing waveform.
RUN_BENCHES := function window enc_a enc_b
RUN_JOBS    ?= 3

run: $(VENV)/.installed extract
	@rm -rf build/run build/run.log
	@echo "signoff sim $(RUN_BENCHES) at tt, $(RUN_JOBS) at a time (about 2 minutes), output in build/run.log"
	@signoff sim signoff/channel.toml $(RUN_BENCHES) --corner tt --samples 0 -j $(RUN_JOBS) --out build/run \
	    > build/run.log 2>&1 || true
	@$(PYTHON) tools/run_table.py build/run --corner tt --log build/run.log
	@$(PYTHON) tools/plot_pulses.py build/run/spec/window/tt doc/plots/pulses_tt.png
	@echo "pulses of the four combinations: doc/plots/pulses_tt.png"

# Floor of the input pair, its sinks and loads, the detector resistance and Rf
# at the channel's own currents, recorded in runs/. Missed rows end signoff sim
# non-zero; a missing peaking time fails enc_floor.py.
LOCKED_CORNERS := tt,slow_cold,fast_hot,fast_hot_low

enc-floor: $(VENV)/.installed extract
	-signoff sim signoff/channel.toml pulse_a pulse_b --corner $(LOCKED_CORNERS) --at temp=27,85 \
	    --samples 0 -j 3 --out build/enc_floor/pulse
	$(PYTHON) tools/enc_floor.py --peaking build/enc_floor/pulse/spec/values.csv --out runs/enc-floor.md

# ENC rows and the CSA loop on the extraction and again with pre_layout=1 on
# every csa_core MOS, recorded in runs/. A missing figure fails prelayout_bound.py.
PRELAYOUT_NETLIST := build/extracted/csa_core.prelayout.spice

prelayout-bound: $(VENV)/.installed extract
	$(PYTHON) tools/prelayout_bound.py prepare build/extracted/csa_core.merged.spice $(PRELAYOUT_NETLIST)
	-signoff sim signoff/channel.toml enc_a enc_b loop_csa --corner $(LOCKED_CORNERS) --samples 0 -j 3 \
	    --out build/prelayout/extracted
	-signoff sim signoff/channel.toml enc_a enc_b loop_csa --corner $(LOCKED_CORNERS) --samples 0 -j 3 \
	    -D csa_core_netlist=$(PRELAYOUT_NETLIST) --out build/prelayout/bound
	$(PYTHON) tools/prelayout_bound.py record build/prelayout/extracted build/prelayout/bound \
	    --out runs/prelayout-bound.md

# Block benches at the corner crossings, recorded in runs/
crossings: $(VENV)/.installed
	$(PYTHON) tools/crossings.py --out runs/crossings.md

# ENC against detector capacitance at tt, 27 and 85 C, recorded in runs/
# Missed rows end signoff sim non-zero; a missing point fails enc_sweep.py.
ENC_CDET_A := 2p,5p,10p,18.5p,30p,40p
ENC_CDET_B := 5p,10p,20p,30p,40p,50p

enc-sweep: $(VENV)/.installed
	-signoff sim signoff/channel.toml enc_a --corner tt --at cdet=$(ENC_CDET_A) --samples 0 -j 3 --out build/enc_sweep_a
	-signoff sim signoff/channel.toml enc_b --corner tt --at cdet=$(ENC_CDET_B) --samples 0 -j 3 --out build/enc_sweep_b
	$(PYTHON) tools/enc_sweep.py build/enc_sweep_a/spec/values.csv build/enc_sweep_b/spec/values.csv \
	    --cdet-a $(subst p,,$(ENC_CDET_A)) --cdet-b $(subst p,,$(ENC_CDET_B)) \
	    --out runs/enc-sweep.md --png doc/plots/enc_vs_cdet.png

# Driver kickback and settling under a 10 MS/s SAR clock, recorded in runs/
sar-sampling: $(VENV)/.installed
	signoff sim signoff/channel.toml sar_sampling --corner tt,slow_cold,fast_hot -j 3 --out build/sar_sampling
	$(PYTHON) tools/sar_sampling.py record build/sar_sampling/spec/sar_sampling/tt \
	    build/sar_sampling/spec/sar_sampling/slow_cold build/sar_sampling/spec/sar_sampling/fast_hot \
	    --out runs/sar-sampling.md --png doc/plots/sar_sampling.png

# Real-number model records from the model bench's fitted parameters, in runs/
PARAMS_DIR ?= build/model/spec/model/tt
PARAMS_A   ?= $(PARAMS_DIR)/params_a.json
PARAMS_B   ?= $(PARAMS_DIR)/params_b.json

linearity-sweep: $(VENV)/.installed
	@for file in $(PARAMS_A) $(PARAMS_B); do \
	    test -f $$file || { echo "$$file is missing; the model bench writes it" >&2; exit 1; }; done
	$(PYTHON) tools/model_sweeps.py linearity --params-a $(PARAMS_A) --params-b $(PARAMS_B) \
	    --workdir build/model/sweeps --out runs/linearity-sweep.md --png doc/plots/model_linearity.png

pileup: $(VENV)/.installed
	@test -f $(PARAMS_B) || { echo "$(PARAMS_B) is missing; the model bench writes it" >&2; exit 1; }
	$(PYTHON) tools/model_sweeps.py pileup --params $(PARAMS_B) \
	    --workdir build/model/sweeps --out runs/pileup.md --png doc/plots/model_pileup.png

# Supply rejection and its split by block at the four locked corners, recorded
# in runs/. The supply row is missed while it stands in signoff/pending, which
# is no failure here. A missing figure or corner fails supply_record.py.
SUPPLY_JOBS ?= 3

supply: $(VENV)/.installed extract
	-signoff sim signoff/channel.toml supply supply_paths --corner $(LOCKED_CORNERS) --samples 0 -j $(SUPPLY_JOBS) \
	    --out build/supply
	$(PYTHON) tools/supply_record.py build/supply --corners $(LOCKED_CORNERS) --out runs/supply.md

clean:
	rm -rf build
