SHELL := /bin/bash
VENV := $(CURDIR)/.venv
export PATH := $(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test pytest gds layout signoff pending lane channel flow plots venv clean

all: test

venv: $(VENV)/bin/python

$(VENV)/bin/python: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

test: venv pytest signoff pending

pytest:
	python3 -m pytest -q

gds:
	@test -n "$(PYTHON_EXE)" || { echo "gds: PYTHON_EXE must name a python with the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) layout/dfe_phase.py

layout: gds
	signoff extract signoff/dfe_phase.toml dfe_phase
	python3 layout/merge_parallel.py build/extracted/dfe_phase.spice build/extracted/dfe_phase_merged.spice

signoff: layout
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

lane: venv layout
	signoff sim signoff/imaro.toml lane --corner tt

channel: venv
	signoff sim signoff/imaro.toml channel --corner tt

# RUN is the spec folder of a signoff run; RETRAIN=1 re-runs the bring-up for a run whose training holds no trace
plots: venv
	@test -n "$(RUN)" || { echo "plots: RUN must name the spec folder of a signoff run" >&2; exit 1; }
	python3 doc/plots.py channel $(RUN)
	python3 doc/plots.py eye $(RUN) --corner tt
	python3 doc/plots.py eye $(RUN) --corner ss
	python3 doc/plots.py bathtub $(RUN) --corner tt
	python3 doc/plots.py training $(RUN) --corner tt $(if $(RETRAIN),--retrain)

flow: venv
	signoff sim signoff/imaro.toml flow --corner tt

clean:
	rm -rf build
