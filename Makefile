# colqdac build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/colqdac.toml
JOBS ?= $(shell nproc)

CODES := build/codes/tone_pwl.inc build/codes/tone_idle_pwl.inc
COSIM := build/cosim/qdac_seq_cosim.so
LAYOUT := build/layout/qdac_array.gds build/layout/cbb_bank.gds

.PHONY: all tone test check cosim codes layout layout-png block-params clean

all: codes cosim layout

codes: $(CODES)

build/codes/tone_pwl.inc: colqdac/codes.py colqdac/block_params.toml
	$(PYTHON) -m colqdac.codes --out $@

build/codes/tone_idle_pwl.inc: colqdac/codes.py colqdac/block_params.toml
	$(PYTHON) -m colqdac.codes --idle --out $@

cosim: $(COSIM)

layout: $(LAYOUT)

build/layout/%.gds: layout/%.py layout/kit.py layout/core.py
	$(PYTHON) layout/core.py build/layout $*

# picture of the drawn array for the documents
layout-png: doc/qdac_array.png

doc/qdac_array.png: build/layout/qdac_array.gds doc/layout_plot.py
	$(PYTHON) doc/layout_plot.py $< $@

$(COSIM): rtl/qdac_seq.sv rtl/qdac_seq_cosim.sv rtl/Makefile
	$(MAKE) -C rtl COSIM_DIR=$(CURDIR)/build/cosim

# main job: the tone at the typical corner
tone: all
	$(SIGNOFF) sim $(CONFIG) tone --corner tt

# block figures for the code generator and the model, at tt
block-params: all
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) blockparams --corner tt --out build/blockparams > build/blockparams.log
	$(PYTHON) -m colqdac.blockparams build/blockparams/spec/blockparams/tt/run.log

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
