# Kuwen analog flow. `make` sets up .venv and runs the flow on the default design; `make test` runs
# the tests. Targets are the flow, in order.
SHELL  := /bin/bash
PY     := .venv/bin/python
RUN    := PYTHONPATH=$(CURDIR) $(PY)
STAMP  := .venv/.installed

.PHONY: all setup tools gmid hand milestone test clean help

all: setup tools gmid hand milestone
	@echo "== done: reports/sizing.md, reports/hand_model.md, reports/milestone1.md =="

help:
	@echo "make            set up .venv, check tools, run gmid, hand, milestone"
	@echo "make test       run the tests (what CI runs)"
	@echo "make gmid       ngspice gm/ID sweeps, lookup tables, sizing (reports/sizing.md)"
	@echo "make hand       symbolic SMC/SMFFC model, PSRR, MiM density (reports/hand_model.md)"
	@echo "make milestone  review of the brief's table, gain plan (reports/milestone1.md)"
	@echo "make tools      check ngspice, magic, netgen, klayout and PDK_ROOT"
	@echo "make clean      remove build/"
	@echo "KUWEN_MODELS=ngspice selects libs.tech/ngspice instead of libs.tech/combined"

setup: $(STAMP)

$(STAMP): requirements.txt
	@command -v python3 >/dev/null || { echo "error: python3 not found" >&2; exit 2; }
	python3 -m venv .venv
	.venv/bin/pip install -q --upgrade pip
	.venv/bin/pip install -q -r requirements.txt
	@touch $@

tools: $(STAMP)
	@$(RUN) -m kuwen.pdk

NPZ    := build/gmid/gmid.npz

gmid: setup tools
	@echo "== gm/ID sweeps and sizing =="
	@$(RUN) -m kuwen.gmid.report

$(NPZ): | $(STAMP)
	@$(MAKE) --no-print-directory gmid

hand: setup tools $(NPZ)
	@echo "== hand model =="
	@$(RUN) -m kuwen.hand.report

milestone: setup tools $(NPZ)
	@echo "== milestone one review =="
	@$(RUN) -m kuwen.milestone

test: setup tools
	@$(RUN) -m pytest -q tests

clean:
	rm -rf build
