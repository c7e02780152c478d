# egrv: build the library, run the tests and sign off

SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
# The machine's default kit is sky130A, and the IHP .spiceinit reads $(PDK).
export PDK := ihp-sg13g2

# Each step prints its wall time.
step = start=$$(date +%s); $(2); status=$$?; echo "step $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all lib test venv template build views block temps check pytest signoff pending keeper-trial bridge-trial flexcell-trial sweep sweep-ci clean

all: lib

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	@$(call step,install,$(PYTHON) -m venv $(VENV) && $(VENV)/bin/pip install --no-cache-dir -q -e ".[test]")
	touch $@

# build draws every cell; char extracts and characterises one corner; views adds Liberty delays to
# the Verilog models
lib: venv
	@$(call step,build,egrv build --cells all)
	@$(call step,char typ,egrv char --corner typ --temp 27)
	@$(call step,char slow,egrv char --corner slow --temp 125)
	@$(call step,views,egrv views)

template: venv
	egrv template

views:
	mkdir -p lib cdl
	cp build/lef/*.lef lef/
	cp build/cdl/*.cdl cdl/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

check: venv
	egrv check $(CELL)

pytest: venv
	@$(call step,pytest,pytest -q)

signoff: venv
	@$(call step,signoff,signoff run signoff/egrv.toml)

pending:
	@echo "signoff/pending:"; cat signoff/pending

block: venv
	@$(call step,block,egrv block pipeline)

test: lib
	@$(MAKE) --no-print-directory block
	@$(MAKE) --no-print-directory sweep-ci
	@$(MAKE) --no-print-directory pytest
	@$(MAKE) --no-print-directory pending
	@$(MAKE) --no-print-directory signoff

# the study's energy-delay sweep on the full grid, into reports/; not part of make test
sweep: venv
	@$(call step,sweep,egrv sweep c2 --dim 0.75:6 && cp build/sweep/c2/sweep_c2.md build/sweep/c2/sweep_c2.png reports/)

# the same at two dims, which keeps the sweep alive in CI; make's call splits its arguments at
# commas, so the list's comma comes from a variable
comma := ,
sweep-ci: venv
	@$(call step,sweep at two dims,egrv sweep c2 --dim 1$(comma)1.73)

# every bench at every corner from -40 to 150 C; not part of make test
temps: venv
	@$(call step,temps,python -m egrv.temps)

# KEEPER_CELL picks the cell, eg_c2wk_1 unless given (make keeper-trial KEEPER_CELL=eg_c2wk_2)
keeper-trial: venv
	python studies/run_keeper.py $(if $(KEEPER_CELL),--cell $(KEEPER_CELL))

bridge-trial: venv
	python studies/run_bridge.py

flexcell-trial: venv
	python -m egrv.layout.flexcell_trial
	signoff run build/flexcell_trial/trial.toml --only drc -v

clean:
	rm -rf build
