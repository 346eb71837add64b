# colqdac build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/colqdac.toml
JOBS ?= $(shell nproc)

CODES := build/codes/tone_pwl.inc build/codes/tone_idle_pwl.inc build/codes/caltone_pwl.inc
COSIM := build/cosim/qdac_seq_cosim.so
LAYOUT := build/layout/qdac_array.gds build/layout/cbb_bank.gds

.PHONY: all tone test check cosim codes layout layout-png block-params tap-ratio hd3-sweep crossed results clean

all: codes cosim layout

codes: $(CODES)

build/codes/tone_pwl.inc: colqdac/codes.py colqdac/block_params.toml
	$(PYTHON) -m colqdac.codes --out $@

build/codes/tone_idle_pwl.inc: colqdac/codes.py colqdac/block_params.toml
	$(PYTHON) -m colqdac.codes --idle --out $@

build/codes/caltone_pwl.inc: colqdac/codes.py colqdac/block_params.toml
	$(PYTHON) -m colqdac.codes --sequencer --out $@

cosim: $(COSIM)

layout: $(LAYOUT)

build/layout/%.gds: layout/%.py layout/kit.py layout/core.py
	$(PYTHON) layout/core.py build/layout $*

# pictures of the drawn blocks for the docs
layout-png: doc/qdac_array.png doc/cbb_bank.png

doc/%.png: build/layout/%.gds doc/layout_png.py
	$(PYTHON) doc/layout_png.py $< $@

$(COSIM): rtl/qdac_seq.sv rtl/qdac_seq_cosim.sv rtl/Makefile
	$(MAKE) -C rtl COSIM_DIR=$(CURDIR)/build/cosim

# main job: the tone at the typical corner
tone: all
	$(SIGNOFF) sim $(CONFIG) tone --corner tt

# block figures for the code generator and the model, at tt
block-params: all
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) blockparams --corner tt --samples 0 --out build/blockparams > build/blockparams.log
	$(PYTHON) -m colqdac.blockparams --record build/blockparams/spec/blockparams/tt/command.log

# the threshold tap's ratio from a calibration trial and the comparator's offset, at tt
tap-ratio: all
	$(SIGNOFF) sim $(CONFIG) tapratio --corner tt --samples 0 --out build/tapratio > build/tapratio.log
	cat build/tapratio/spec/tapratio/tt/command.log

# HD3 and image against the trim's R*C error at tt, two trim steps either side
hd3-sweep: all
	$(SIGNOFF) sim $(CONFIG) tone --corner tt --samples 0 --at trim_step=-2,-1,0,1,2 -j 5 --out build/hd3_sweep > build/hd3_sweep.log
	$(PYTHON) doc/hd3_sweep.py build/hd3_sweep "tt, extracted array and bank" doc/hd3_sweep_extracted.rst

# each block's shortest bench at the crossings of the specification's ranges
crossed: all
	$(PYTHON) crossed/run.py -j $(JOBS)

# the datasheet's results table from the folders of the last make check
results:
	$(PYTHON) doc/results.py . $$(git rev-parse --short HEAD) doc/results.rst

# qdac_seq through the stock OpenROAD flow, in build/flow
.PHONY: flow
flow:
	$(PYTHON) -m colqdac.flow

test:
	$(PYTHON) -m pytest -q tests

# every check: sign-off of each configuration, the open items, then the tests
check: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config -j $(JOBS) || exit 1; \
	done
	@echo "Open items (signoff/pending):"; cat signoff/pending
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
