PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
JOBS ?= $(shell nproc)
JIGSTACK := $(BIN)/python -m jigstack.cli --jobs $(JOBS)

.PHONY: venv fit views models samples playback mapping design-power kit-median paper unit test

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

fit: venv
	$(JIGSTACK) fit --process tt

views: venv
	$(JIGSTACK) views

models: venv
	$(JIGSTACK) check-model --process tt
	$(MAKE) views

samples: views
	$(JIGSTACK) samples

playback: venv
	$(JIGSTACK) playback

# the kit median at the corners that have a model file
kit-median: venv
	$(BIN)/python -m jigstack.kitcompare --corner typ_1p20V_25C --corner typ_1p50V_25C

mapping: views
	$(BIN)/python -m jigstack.mapping build/lib/*.lib

design-power: views
	$(BIN)/python -m jigstack.design_power build/lib/*.lib

# reported, not gated
paper: venv
	$(JIGSTACK) paper

unit: venv
	$(BIN)/python -m pytest -q

test: unit models playback mapping design-power kit-median paper
	signoff run signoff/jigstack.toml
