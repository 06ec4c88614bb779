# Kuwen analog flow. `make` sets up .venv and runs the flow on the default design; `make test` runs
# the tests. Targets are the flow, in order.
SHELL  := /bin/bash
PY     := .venv/bin/python
RUN    := PYTHONPATH=$(CURDIR) $(PY)
STAMP  := .venv/.installed

.PHONY: all signoff setup tools gmid hand milestone netlist sim corners mc check check-full faults bias pga pga-full layout drc lvs rules pex postlayout postlayout-pga datasheet cace layout-faults test clean help

RES    := build/results
FLOW   := $(RUN) -m kuwen.flow

# The main job: each stage in turn, numbered; a failing stage is reported and the flow goes on, so
# that it always ends with the sign-off table (kuwen.release), which exits non-zero on any failure.
STAGES := tools gmid hand milestone layout check pga drc lvs rules pex postlayout postlayout-pga datasheet

all: setup
	@n=$(words $(STAGES)); i=0; failed=""; t0=$$(date +%s); \
	for s in $(STAGES); do i=$$((i+1)); t=$$(date +%s); \
	  echo "== stage $$i/$$n: make $$s =="; \
	  $(MAKE) --no-print-directory $$s || failed="$$failed $$s"; \
	  echo "== stage $$i/$$n: make $$s took $$(( $$(date +%s) - t )) s (flow $$(( $$(date +%s) - t0 )) s) =="; \
	done; \
	$(MAKE) --no-print-directory signoff; rc=$$?; \
	[ -z "$$failed" ] || echo "stages that failed:$$failed"; \
	[ -z "$$failed" ] && [ $$rc -eq 0 ]

signoff: setup
	@$(RUN) -m kuwen.release

help:
	@echo "make            set up .venv and run the whole flow, stage by stage, ending with the sign-off table"
	@echo "make signoff    the sign-off table from the results on disk: every row, schematic and extracted, DRC/LVS/rules"
	@echo "make layout     Magic layouts: kuwen_amp, kuwen_pga_bank, kuwen_cl20p (20 pF hold cap), kuwen_ptat, kuwen_vcmref, kuwen_pga (the whole stage)"
	@echo "make drc        Magic drc(full) and KLayout sky130A_mr.drc (feol, beol) on the written GDS"
	@echo "make lvs        Magic extraction of the GDS against the schematic netlist in netgen"
	@echo "make rules      layout rule script: guard ring closed, input pair and banks common-centroid"
	@echo "make pex        R+C extraction of the written GDS: build/pex/<cell>.rcx.spice"
	@echo "make postlayout the amplifier's benches, Monte Carlo and checker on the extracted netlist"
	@echo "make postlayout-pga  gain-stage benches and Monte Carlo on the whole extracted kuwen_pga"
	@echo "make datasheet  docs/kuwen_amp.md and docs/kuwen_pga.md from the checker's records"
	@echo "make cace       cace/<cell>.yaml: each spec in the CACE 5.2 datasheet format"
	@echo "make layout-faults  planted layout faults (MiM spacing, guard ring, size, open, short) must be caught"
	@echo "make test       run the tests (what CI runs)"
	@echo "make gmid       ngspice gm/ID sweeps, lookup tables, sizing (reports/sizing.md)"
	@echo "make hand       symbolic SMC/SMFFC model, PSRR, MiM density (reports/hand_model.md)"
	@echo "make milestone  review of the brief's table, gain plan (reports/milestone1.md)"
	@echo "make netlist    build/netlist/kuwen_amp.spice (SMFFC, signed off) and smc_amp.spice"
	@echo "make sim        every bench, short form, tt 27 C"
	@echo "make corners    every bench, full form, 5 corners x 3 temperatures + supply +-5 %"
	@echo "make mc         300 Monte Carlo samples (seeds 1001-1030), offset and phase margin"
	@echo "make check      CI set (tt, ss 85 C, ff -20 C) + 30 Monte Carlo against spec/kuwen_amp.yaml"
	@echo "make check-full corners + mc against the spec; writes reports/kuwen_amp_signoff.md"
	@echo "make faults     every planted fault (amplifier, gain stage, layouts) applied to a copy; table; exit 1 if one is missed"
	@echo "make bias       PTAT bias over temperature, corners, both model libraries; start-up"
	@echo "make pga        gain stage: CI cases + Monte Carlo 30, reports/kuwen_pga_signoff.md"
	@echo "make pga-full   gain stage: every corner and temperature, all 31 codes, Monte Carlo 100"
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

netlist: setup tools
	@$(FLOW) netlist

sim: netlist
	@$(FLOW) sim --cases tt --form short

corners: netlist
	@$(FLOW) sim --cases full --form full

mc: netlist
	@$(FLOW) mc --samples 300 --seed 1001 --name schematic_kuwen_amp_mc300

check: netlist
	@$(FLOW) sim --cases ci --form short
	@$(FLOW) mc --samples 30 --seed 1
	@$(FLOW) sim --cell smc_amp --cases tt --name schematic_smc_amp_tt
	@$(RUN) -m kuwen.check --results $(RES)/schematic_kuwen_amp_ci.json \
	  --mc $(RES)/schematic_kuwen_amp_mc30.json --smc $(RES)/schematic_smc_amp_tt.json \
	  --area $(RES)/layout_area_kuwen_amp.json --report

check-full: corners mc
	@$(FLOW) sim --cell smc_amp --cases tt --name schematic_smc_amp_tt
	@$(RUN) -m kuwen.check --results $(RES)/schematic_kuwen_amp_full.json \
	  --mc $(RES)/schematic_kuwen_amp_mc300.json --smc $(RES)/schematic_smc_amp_tt.json --report

bias: setup tools
	@$(RUN) -m kuwen.bias

pga: setup tools
	@$(RUN) -m kuwen.pga_signoff --cases ci --form short --mc 30 --seed 1 --report

pga-full: setup tools
	@$(RUN) -m kuwen.pga_signoff --cases full --form full --mc 100 --seed 1001 --report

faults: netlist $(NPZ)
	@$(RUN) -m kuwen.faults

layout: setup tools
	@$(RUN) -m kuwen.layout.flow layout

drc: setup tools
	@$(RUN) -m kuwen.layout.flow drc

lvs: setup tools
	@$(RUN) -m kuwen.layout.flow lvs

rules: setup tools
	@$(RUN) -m kuwen.layout.flow rules

pex: setup tools
	@$(RUN) -m kuwen.layout.flow pex

PEXNET := build/pex/kuwen_amp.rcx.spice
PGANET := build/pex/kuwen_pga.rcx.spice
# extracted netlists are remade when a layout generator, a schematic generator or a size changes
$(PEXNET) $(PGANET) &: $(wildcard kuwen/layout/*.py kuwen/gen/*.py params/*.yaml) | $(STAMP)
	@$(MAKE) --no-print-directory pex

postlayout: $(PEXNET) netlist
	@$(FLOW) sim --cases ci --form short --view rcx --netlist $(PEXNET)
	@$(FLOW) mc --samples 30 --seed 1 --view rcx --netlist $(PEXNET)
	@$(RUN) -m kuwen.check --results $(RES)/rcx_kuwen_amp_ci.json --mc $(RES)/rcx_kuwen_amp_mc30.json \
	  --view rcx --area $(RES)/layout_area_kuwen_amp.json; true
	@$(RUN) -m kuwen.postlayout --cell kuwen_amp

postlayout-pga: $(PGANET) netlist
	@$(RUN) -m kuwen.pga_signoff --cases ci --mc 30 --view rcx --netlist $(PGANET); true
	@$(RUN) -m kuwen.postlayout --cell kuwen_pga --view rcx

datasheet: setup
	@$(RUN) -m kuwen.datasheet

cace: setup
	@$(RUN) -m kuwen.cace_export

layout-faults: setup tools
	@$(RUN) -m kuwen.layout.flow faults

test: setup tools
	@$(RUN) -m pytest -q --durations=12 tests

clean:
	rm -rf build
