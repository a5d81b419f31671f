# lewopticaltia build and sign-off

SIGNOFF ?= signoff
HOST_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# kit and the project's Python environment for every recipe and bench command
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all deps tools build gds plot extract run logic test unit signoff tables robustness receiver flow dac-linearity trim-inputs trim-record noise-spectrum plots characteristics clean
.DELETE_ON_ERROR:

all: deps build run

# tools and packages
deps: tools $(VENV)/ready

tools:
	@for tool in ngspice iverilog vvp klayout $(SIGNOFF); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "missing PDK: $(PDK_ROOT)/ihp-sg13g2"; exit 1; }

# The system Python refuses pip installs (externally managed), so the packages go
# into the project's own environment, made by the system Python.
$(VENV)/ready: requirements.txt
	@echo "deps: setting up $(VENV) from requirements.txt"
	@test -x $(VENV)/bin/python || $(HOST_PYTHON) -m venv $(VENV) || \
	  { echo "deps: $(HOST_PYTHON) -m venv failed; install python3-venv"; exit 1; }
	@$(PYTHON) -m pip install --quiet --disable-pip-version-check --upgrade pip
	@$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

build: build/rtl/frontend_logic.vvp gds

build/rtl/frontend_logic.vvp: rtl/trim_sar.sv rtl/dc_track.sv rtl/frontend_logic.sv rtl/frontend_logic_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# drawn TIA core and its picture
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

gds:
	$(KLAYOUT) -r layout/tia_core.py

plot: gds
	$(KLAYOUT) -r layout/plot.py

# the core's extracted netlist, whose net names the benches use
extract: gds
	$(SIGNOFF) extract signoff/tia_core.toml

# whole circuit at the typical corner
run: build
	$(SIGNOFF) sim signoff/frontend.toml frontend --corner tt

# calibration logic benches in Icarus, into build/logic
logic: tools
	python3 tb/logic_run.py

unit: deps build extract
	$(PYTHON) -m pytest -q tests

signoff: deps build
	@status=0; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test: unit signoff

tables: | $(VENV)/ready
	$(PYTHON) design/tables.py

# convergence sweep of cal and frontend at the corners and two crossings, outside CI
robustness: deps build
	$(PYTHON) tb/robustness.py

# receiver decks at the typical corner, outside CI (about 35 minutes on three cores)
receiver: deps build
	$(SIGNOFF) sim tb/receiver.toml receiver_dark receiver_light receiver_los --corner tt -j 3 --out build/receiver

# logic through the stock OpenROAD flow, outside signoff, in build/flow
flow:
	python3 flow/run_flow.py

# long records of the model, outside CI
# trim-record takes the untrimmed spread from the cal runs of a signoff run (CAL_RUN).
CAL_RUN ?= build/signoff/frontend

dac-linearity: deps build
	$(SIGNOFF) sim model/records.toml dac_linearity --corner tt --samples 10 -j 3

trim-inputs: dac-linearity
	$(SIGNOFF) sim model/records.toml comparator_offset --corner tt --samples 20 -j 3
	$(SIGNOFF) sim model/records.toml comparator_noise --corner tt

trim-record: trim-inputs
	$(PYTHON) model/records.py trim --cal $(CAL_RUN)

noise-spectrum: deps build
	$(SIGNOFF) sim signoff/frontend.toml model --corner tt
	$(PYTHON) model/records.py spectrum

# datasheet plots and characteristics from the run folders of a signoff run
RUN ?= build/signoff/frontend
CORE_RUN ?= build/signoff/tia_core
RUN_NAME ?= signoff run in $(RUN)

plots: deps
	$(PYTHON) doc/plots.py --run $(RUN)

characteristics: deps
	$(PYTHON) doc/characteristics.py --frontend $(RUN) --core $(CORE_RUN) --run "$(RUN_NAME)"

clean:
	rm -rf build
