# juramp: build and check targets, named after what a designer asks for.
#
#   make typical   the channel's main job at the typical corner: the sequencer wakes the channel,
#                  which then records a spike train; prints the wake-up and record figures
#   make test      everything CI runs: the logic build, the project's own tests, then signoff run
#                  on each configuration in signoff/ (the last line, SIGNOFF PASS/OPEN/FAIL, rules)
#   make corners   every bench at every corner and sample (signoff run, with its report)
#   make crossings the blocks' shortest benches at the four crossings (outside CI), written to
#                  doc/crossings.md
#   make layout    the main amplifier's GDS (build/gds/juramp_ota.gds) from layout/juramp_ota.py
#   make docs      after make corners: the results tables (README.md, doc/datasheet.md,
#                  doc/internal-checks.md)
#   make plots     after make corners: the datasheet's sweeps (outside CI), its plots (needs
#                  matplotlib) and the layout pictures of A1 and the routed sequencer
#   make setup     the Python packages the scripts and tests import (numpy, pytest)
#   make cosim     the sequencer's ngspice d_cosim library (build/seq/juramp_seq_cosim.so)
#   make lint synth  the sequencer through Verilator's lint and Yosys' synthesis
#   make flow      the sequencer through the kit's stock OpenROAD flow (build/flow), then its
#                  routing and DRC violations and its slack at the slow and fast corners
#   make model-record  10 s of spikes over a local field potential through the channel's model,
#                  then 2 s of spikes over large low-frequency tones in spike mode
#   make model-wake    50 power-down and wake-up cycles of the model, driven by the sequencer;
#                  each wake must land within 5 mV (MODEL_PARAMS=folder of a model bench run
#                  and FROZEN_RMS=volts take a corner's parameters for either, tt by default)
#   make clean

PYTHON ?= python3
# the Python that has the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup cosim layout lint synth flow typical pytest test corners crossings docs plots \
  model-record model-wake clean
all: cosim layout

# the Python packages that the measurement scripts and tests import
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest

cosim:
	$(MAKE) -C rtl cosim

layout: build/gds/juramp_ota.gds

build/gds/juramp_ota.gds: layout/juramp_ota.py cells/juramp_ota.spice
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/juramp_ota.py $@

lint:
	$(MAKE) -C rtl lint

synth:
	$(MAKE) -C rtl synth

flow:
	flow/run.sh

typical: setup cosim layout
	signoff sim signoff/juramp.toml wakeup record --corner tt

pytest: setup cosim
	$(PYTHON) -m pytest -q tests

test: cosim layout lint synth pytest
	@cat signoff/pending
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

corners: cosim layout
	signoff run signoff/juramp.toml -v

# once outside CI: each block's shortest bench at the four crossings of the specification's ranges
CROSSINGS := ff_hot_lowv,ss_cold_highv,ss_rc_low,ff_rc_high
CROSSING_BENCHES := ac noise stab power offset psrr thd ota_ol pseudores wakeup ac_spike noise_spike stab_spike hp
crossings: setup cosim layout
	-signoff sim benches/crossings/juramp_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	  -j 4 --samples 0 --out build/crossings
	-signoff sim benches/crossings/juramp_ota_crossings.toml ota --corner $(CROSSINGS) \
	  -j 4 --samples 0 --out build/crossings_ota
	$(PYTHON) doc/crossings.py

# the model's parameters: its tt defaults, or juramp_params.svh in MODEL_PARAMS and the wakeup
# bench's frozen-noise estimate in FROZEN_RMS (volts)
MODEL_PARAMS ?=
FROZEN_RMS ?=
MODEL_FLAGS := -g2012 $(if $(MODEL_PARAMS),-DJURAMP_PARAMS -I$(MODEL_PARAMS)) \
  $(if $(FROZEN_RMS),-DFROZEN_RMS=$(FROZEN_RMS))

model-record:
	mkdir -p build/model
	iverilog $(MODEL_FLAGS) -o build/model/record.vvp model/juramp_record_tb.sv model/juramp_channel.sv
	vvp -n build/model/record.vvp | tee build/model/record.log
	grep -q '^model_record = pass' build/model/record.log
	iverilog $(MODEL_FLAGS) -Pjuramp_record_tb.spike_mode=1 -Pjuramp_record_tb.duration=2.0 \
	  -o build/model/record_spike.vvp model/juramp_record_tb.sv model/juramp_channel.sv
	vvp -n build/model/record_spike.vvp | tee build/model/record_spike.log
	grep -q '^model_record = pass' build/model/record_spike.log

model-wake:
	mkdir -p build/model
	iverilog $(MODEL_FLAGS) -o build/model/wake.vvp model/juramp_wake_tb.sv model/juramp_channel.sv \
	  rtl/juramp_seq.sv
	vvp -n build/model/wake.vvp | tee build/model/wake.log
	grep -q '^model_wake = pass' build/model/wake.log

docs:
	$(PYTHON) doc/results.py

plots: cosim layout
	signoff sim benches/plots/juramp_plots.toml noise_density thd_sweep supply_step lfp --corner tt,ss_cold,ff_hot \
	  -j 3 --out build/plots
	$(PYTHON) doc/plots.py
	$(KLAYOUT_PYTHON) layout/png.py
	flow/run.sh
	$(KLAYOUT_PYTHON) layout/png.py seq

clean:
	$(MAKE) -C rtl clean
	rm -rf build
