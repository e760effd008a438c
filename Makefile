PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
JOBS ?= $(shell nproc)
JIGSTACK := $(BIN)/python -m jigstack.cli --jobs $(JOBS)

.PHONY: venv fit views models samples playback mapping unit test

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

mapping: views
	$(BIN)/python -m jigstack.mapping build/lib/*.lib

unit: venv
	$(BIN)/python -m pytest -q

test: unit models playback mapping
	signoff run signoff/jigstack.toml
