PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
JOBS ?= $(shell nproc)
JIGSTACK := $(BIN)/python -m jigstack.cli --jobs $(JOBS)
KIT_TYPICAL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
RESCALED := build/rescale
PROCESSES := tt ss ff
# the steps of make test after models take the views that it wrote
VIEWS := views
# one BLAS and OpenMP thread in every Python step: the fit of one process
# takes about ten times the CPU time with the threads free
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1
KIT_CORNERS := typ_1p20V_25C typ_1p50V_25C slow_1p08V_125C slow_1p35V_125C fast_1p32V_m40C fast_1p65V_m40C

.PHONY: venv fit views models refit-kernels samples leave-top-out playback device-playback convergence rescale mapping design-power kit-median paper unit test bench

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

fit: venv
	mkdir -p models reports
	for process in $(PROCESSES); do $(JIGSTACK) fit --process $$process || exit 1; done
	$(JIGSTACK) residuals

views: venv
	mkdir -p build/lib
	$(JIGSTACK) views

models: venv
	for process in $(PROCESSES); do $(JIGSTACK) check-model --process $$process || exit 1; done
	$(MAKE) views

# each process refitted under every OpenBLAS kernel of the processor and with
# numpy's AVX-512 and AVX2 dispatch off; uses the sweeps that models left in
# the cache
refit-kernels: venv
	$(JIGSTACK) refit-kernels

samples: views
	mkdir -p lib
	$(JIGSTACK) samples

# one report per process
playback: venv
	mkdir -p reports
	$(JIGSTACK) playback

# each device of each state against a single-device run, reported and not gated
device-playback: venv
	mkdir -p reports
	$(JIGSTACK) device-playback

# every state at the nine corners and at 175 C, none stepping unless listed
convergence: venv
	mkdir -p reports
	$(JIGSTACK) convergence

# the kit's typical library at a written corner and at a point with no
# fitted temperature and no written view
rescale: venv
	rm -rf $(RESCALED)
	mkdir -p $(RESCALED) reports
	$(JIGSTACK) rescale $(KIT_TYPICAL) --vdd 1.2 --temp 150 -o $(RESCALED)/jigstack_sg13g2_typ_1p20V_150C.lib
	$(JIGSTACK) rescale $(KIT_TYPICAL) --vdd 1.35 --temp 85 -o $(RESCALED)/jigstack_sg13g2_typ_1p35V_85C.lib
	$(JIGSTACK) mapping $(RESCALED)/*.lib
	$(JIGSTACK) playback --libraries $(RESCALED) --report reports/playback_rescale.md

# the model fitted without the 100 C and 125 C sweeps, every state predicted
# at both against direct runs; uses the sweeps that models left in the cache
leave-top-out: venv
	mkdir -p reports
	$(JIGSTACK) leave-top-out

# the kit median at the six shipped corners
kit-median: venv
	$(JIGSTACK) kit-median $(addprefix --corner ,$(KIT_CORNERS))

mapping: $(VIEWS)
	$(JIGSTACK) mapping build/lib/*.lib

design-power: $(VIEWS)
	$(JIGSTACK) design-power build/lib/*.lib

# reported, not gated
paper: venv
	mkdir -p reports
	$(JIGSTACK) paper

unit: venv
	$(BIN)/python -m pytest -q

# prediction against direct ngspice runs in CPU time with one worker,
# outside make test
bench: venv
	mkdir -p reports
	$(BIN)/python -m bench.speed --jobs 1

# each step timed, in the order of the prerequisites it replaces
STEPS := unit models refit-kernels leave-top-out playback convergence rescale mapping design-power kit-median paper

test: venv
	@for step in $(STEPS); do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$step VIEWS= || exit 1; \
	  echo "make $$step: $$(( $$(date +%s) - start )) s"; \
	done
	@start=$$(date +%s); signoff run signoff/rescale.toml; status=$$?; \
	  echo "signoff rescale: $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); signoff run signoff/jigstack.toml; status=$$?; \
	  echo "signoff jigstack: $$(( $$(date +%s) - start )) s"; exit $$status
