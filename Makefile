# colqdac build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/colqdac.toml
JOBS ?= $(shell nproc)

CODES := build/codes/tone_pwl.inc build/codes/tone_idle_pwl.inc \
  build/codes/sequencer_clock.txt build/codes/cal_code_in.txt build/codes/caltone_code_in.txt
COSIM := build/cosim/qdac_seq_cosim.so
LAYOUT := build/layout/qdac_array.gds build/layout/cbb_bank.gds build/layout/qdac_driver.gds

.PHONY: all setup tone tone-mismatch test check cosim codes layout layout-png bb-join array-rc block-params tap-ratio tap-start hd3-sweep model-params model-records crossed results profile clean

all: codes cosim layout

# Python packages of the scripts, the tests and the flow's own scripts, installed when one is missing
PYTHON_PACKAGES := numpy matplotlib pytest pyyaml klayout

setup:
	@$(PYTHON) -c "import numpy, matplotlib, pytest, yaml, klayout" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check $(PYTHON_PACKAGES)

codes: $(CODES)

build/codes/tone_pwl.inc: colqdac/codes.py colqdac/block_params.toml
	$(PYTHON) -m colqdac.codes --out $@

build/codes/tone_idle_pwl.inc: colqdac/codes.py colqdac/block_params.toml
	$(PYTHON) -m colqdac.codes --idle --out $@

build/codes/sequencer_clock.txt: colqdac/vectors.py
	$(PYTHON) -m colqdac.vectors clock --out $@

build/codes/cal_code_in.txt: colqdac/vectors.py
	$(PYTHON) -m colqdac.vectors cal --out $@

build/codes/caltone_code_in.txt: colqdac/vectors.py colqdac/codes.py colqdac/block_params.toml
	$(PYTHON) -m colqdac.vectors caltone --out $@

cosim: $(COSIM)

layout: $(LAYOUT)

build/layout/%.gds: layout/%.py layout/kit.py layout/core.py
	$(PYTHON) layout/core.py build/layout $*

# the driver takes its sizes from its schematic and its places from the array's straps
build/layout/qdac_driver.gds: layout/schematic.py layout/qdac_array.py spice/qdac_driver.spice

# the array and the bank abutted as in the macro: BB straps joined, DRC and LVS of the pair
bb-join: build/layout/bb_join.gds
	$(SIGNOFF) run layout/checks/bb_join.toml --only drc,lvs -j 2

build/layout/bb_join.gds: layout/bb_join.py $(LAYOUT)
	$(PYTHON) layout/bb_join.py build/layout

# the array's DNL at tt with wire resistance beside capacitance only, recorded in doc/array_rc.rst
array-rc: layout
	mkdir -p build/array_rc
	$(SIGNOFF) sim signoff/qdac_array.toml array --corner tt --samples 0 --out build/array_rc/c > build/array_rc/c.log
	$(SIGNOFF) sim rcx/qdac_array.toml array --corner tt --samples 0 --out build/array_rc/rc > build/array_rc/rc.log
	$(PYTHON) doc/array_rc.py build/array_rc/c build/array_rc/rc doc/array_rc.rst

# pictures of the drawn blocks for the docs; the driver is shown beside the array
layout-png: doc/qdac_array.png doc/cbb_bank.png doc/qdac_driver.png

doc/%.png: build/layout/%.gds doc/layout_png.py
	$(PYTHON) doc/layout_png.py $< $@

doc/qdac_driver.png: build/layout/qdac_driver.gds build/layout/qdac_array.gds doc/layout_png.py
	$(PYTHON) doc/layout_png.py build/layout/qdac_driver.gds build/layout/qdac_array.gds $@

$(COSIM): rtl/qdac_seq.sv rtl/qdac_seq_cosim.sv rtl/Makefile
	$(MAKE) -C rtl COSIM_DIR=$(CURDIR)/build/cosim

# main job: one tone run at the typical corner, its figures, waveform and plots in build/tone
tone: setup all
	$(SIGNOFF) sim $(CONFIG) tone --corner tt --samples 0 --out build/tone
	$(PYTHON) doc/plots.py build/tone/spec/tone/tt "tt, extracted array and bank" --out build/tone

# the tone at tt without mismatch and on the five mismatch seeds, in build/tone_mismatch
tone-mismatch: setup all
	$(SIGNOFF) sim $(CONFIG) tone --corner tt --samples 5 -j 2 --out build/tone_mismatch

# block figures for the code generator and the model, at tt
block-params: all
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) blockparams --corner tt --samples 0 --out build/blockparams > build/blockparams.log
	$(PYTHON) -m colqdac.blockparams --record build/blockparams/spec/blockparams/tt/command.log

# the threshold tap's ratio from a calibration trial and the comparator's offset, at tt
tap-ratio: all
	$(SIGNOFF) sim $(CONFIG) tapratio --corner tt --samples 0 --out build/tapratio > build/tapratio.log
	cat build/tapratio/spec/tapratio/tt/command.log

# TAP's time constant and its settling after the references step up from 0 V, at the slowest corner
tap-start:
	$(SIGNOFF) sim $(CONFIG) tap_start --corner ss_cold --samples 0 --out build/tap_start

# HD3 and image against the trim's R*C error at tt, two trim steps either side
hd3-sweep: all
	$(SIGNOFF) sim $(CONFIG) tone --corner tt --samples 0 --at trim_step=-2,-1,0,1,2 -j 5 --out build/hd3_sweep > build/hd3_sweep.log
	$(PYTHON) doc/hd3_sweep.py build/hd3_sweep "tt, extracted array and bank" doc/hd3_sweep_extracted.rst

# the model's parameters from block simulations at each corner, recorded for its long records
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_PARAMS := $(MODEL_CORNERS:%=colqdac/model_params/%.toml)

model-params: all
	$(MAKE) -B -j 3 $(MODEL_PARAMS)

colqdac/model_params/%.toml:
	mkdir -p build/model_params colqdac/model_params
	$(SIGNOFF) sim $(CONFIG) modelparams --corner $* --samples 0 --out build/model_params/$* > build/model_params/$*.log
	{ echo "# Generated by make model-params from signoff sim $(CONFIG) modelparams --corner $*; do not edit."; \
	  grep -v '^# Written by' build/model_params/$*/spec/modelparams/$*/model_params.toml; } > $@

# long records of the model: HD3 against R*C error, calibration residual, two tones, out-of-band floor
model-records: setup
	$(PYTHON) -m colqdac.records parameters $(MODEL_PARAMS) --table doc/model_params.rst
	$(PYTHON) -m colqdac.records sweep colqdac/model_params/tt.toml --transistor doc/hd3_sweep_extracted.rst \
	  --table doc/model_sweep.rst --png doc/model_sweep.png
	$(PYTHON) -m colqdac.records residual $(MODEL_PARAMS) --nominal colqdac/model_params/tt.toml --draws 1000 \
	  --tone-draws 1000 --table doc/model_residual.rst --png doc/model_residual.png
	$(PYTHON) -m colqdac.records twotone colqdac/model_params/tt.toml --table doc/model_twotone.rst --png doc/model_twotone.png
	$(PYTHON) -m colqdac.records floor colqdac/model_params/tt.toml --table doc/model_floor.rst --png doc/model_floor.png

# each block's shortest bench at the crossings of the specification's ranges
crossed: all
	$(PYTHON) crossed/run.py -j $(JOBS)

# where the CPU of the tone, caltone and cal transients goes, at tt (needs perf)
profile: all
	$(PYTHON) doc/cpu_profile.py build/profile doc/cpu_profile.rst

# the datasheet's results table from the folders of the last make check
results:
	$(PYTHON) doc/results.py . $$(git rev-parse --short HEAD) doc/results.rst

# qdac_seq through the stock OpenROAD flow, in build/flow
.PHONY: flow
flow:
	$(PYTHON) -m colqdac.flow

test: setup
	$(PYTHON) -m pytest -q tests

# every check: sign-off of each configuration, the open items, then the tests
check: setup all
	@$(MAKE) --no-print-directory -O -j 2 signoff-whole signoff-blocks
	@echo "Open items (signoff/pending):"; cat signoff/pending
	$(PYTHON) -m pytest -q tests

# The whole block's configuration runs half again as many runs at once as there are cores. Its runs
# start in the order of its rows, so the long ones of its last rows (the model bench at tt with its
# own transistor tone, tone_idle) would otherwise start only when caltone's eight end, and run on
# alone at its tail; each run then takes longer on the clock, within its time-out. The drawn blocks'
# own configurations run beside it, one after another, on half as many runs as there are cores at a
# lower priority (nice 5): they take little while the whole block fills the cores and the rest at
# its tail, where its planted keeper fault reruns tone_idle alone.
WHOLE_JOBS := $(shell n=$$(( $(JOBS) * 3 / 2 )); echo $$(( n > 0 ? n : 1 )))
BLOCK_JOBS := $(shell n=$$(( $(JOBS) / 2 )); echo $$(( n > 0 ? n : 1 )))
BLOCK_CONFIGS := $(filter-out signoff/colqdac.toml %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: signoff-whole signoff-blocks
signoff-whole:
	$(SIGNOFF) run signoff/colqdac.toml -j $(WHOLE_JOBS)

# every block runs, and a failure in any fails the target at the end
signoff-blocks:
	@failed=""; for config in $(BLOCK_CONFIGS); do \
	  nice -n 5 $(SIGNOFF) run $$config -j $(BLOCK_JOBS) || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi

clean:
	rm -rf build
