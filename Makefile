# Kuwen analog flow. `make` sets up .venv and runs the flow on every block; `make test` runs the
# tests. Targets are the flow, in order. Each block has its own three-line Makefile
# (blocks/<block>/Makefile over make/block.mk); the targets here run it for every block, in the
# order the blocks use each other (kuwen/block.py finds them; nothing here lists them).
SHELL  := /bin/bash
PY     := .venv/bin/python
RUN    := PYTHONPATH=$(CURDIR) $(PY)
STAMP  := .venv/.installed
BLOCKS  = $(shell $(RUN) -m kuwen.block)
PEXED   = $(shell $(RUN) -m kuwen.block --extracted)

.PHONY: all signoff signoff-full signoff-full-schematic signoff-full-rcx kpex coupling open release setup tools gmid hand milestone bias netlist sim corners mc check check-full \
        layout drc lvs rules pex postlayout faults datasheet cace views test clean help \
        agc-logic cosim cosim-full cosim-postlayout cosim-tile logic-layout logic-macro

# The main job: each stage in turn, numbered; a failing stage is reported and the flow goes on, so
# that it always ends with the sign-off table (kuwen.release), which exits non-zero on any failure.
STAGES := tools gmid hand milestone layout check drc lvs rules pex postlayout views datasheet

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

# run a block target in every block, in order; fail at the end if any block failed
define each
	@rc=0; for b in $(2); do echo "-- $$b: make $(1) --"; \
	  $(MAKE) --no-print-directory -C blocks/$$b $(1) || rc=1; done; exit $$rc
endef

signoff: setup
	@$(RUN) -m kuwen.release

open: setup
	@$(RUN) -m kuwen.release --open

release: setup
	@$(RUN) -m kuwen.release --release

# The whole sign-off on this machine: every block's schematic over every case of kuwen/cases.py FULL
# (5 MOS corners x 3 temperatures, supply +-5 %, 5 MOS corners x 4 R/C extremes x 3 temperatures) and
# its full Monte Carlo, mismatch only and process with mismatch; layout, DRC, LVS, rules and
# extraction; the same on every extracted netlist; the table in reports/signoff_full.md.
# FORM=short runs the benches' short form (what CI runs), FORM=full (default) the full form.
# Each block runs in parts (kuwen/signoff_full.py), KUWEN_JOBS decks at a time, and resumes from its
# records and the decks on disk when run again. ONLY="kuwen_amp kuwen_ptat" runs some blocks, PARTS=
# some parts (nom, rlcl, rhch, rhcl, rlch, mc, mc_mm). Records of other clones: `python -m
# kuwen.records merge OTHER/build`, then `python -m kuwen.signoff_full --form short`.
FORM ?= full
signoff-full: setup tools $(NPZ)
	@t0=$$(date +%s); rc=0; \
	$(MAKE) --no-print-directory signoff-full-schematic FORM=$(FORM) || rc=1; \
	for s in layout drc lvs rules pex; do $(MAKE) --no-print-directory $$s || rc=1; done; \
	$(MAKE) --no-print-directory signoff-full-rcx FORM=$(FORM) || rc=1; \
	$(RUN) -m kuwen.signoff_full --form $(FORM) --seconds $$(( $$(date +%s) - t0 )) || rc=1; exit $$rc

signoff-full-schematic signoff-full-rcx: setup tools
	$(call each,$@ FORM=$(FORM) $(if $(PARTS),PARTS=$(PARTS)),$(or $(ONLY),$(if $(filter %rcx,$@),$(PEXED),$(BLOCKS))))

# The second extractor (KLayout-PEX, kuwen/layout/kpex.py) in its own venv: it is served for
# Python 3.12 only, the project's venv is the machine's python3.
PY312      ?= $(firstword $(wildcard /root/.pyenv/versions/3.12*/bin/python3.12) $(shell command -v python3.12))
KPEX_STAMP := .venv-kpex/.installed

kpex: $(KPEX_STAMP)

$(KPEX_STAMP): requirements-kpex.txt
	@test -x "$(PY312)" || { echo "error: Python 3.12 not found (set PY312=...): KLayout-PEX needs it" >&2; exit 2; }
	$(PY312) -m venv .venv-kpex
	.venv-kpex/bin/pip install -q -r requirements-kpex.txt
	@touch $@

# the gain stage's couplings, two extractors, and the cross-check on the bank: reports/coupling.md
coupling: setup tools kpex
	@$(RUN) -m kuwen.layout.kpex --report

help:
	@echo "make            set up .venv and run the whole flow, stage by stage, ending with the sign-off table"
	@echo "make signoff    the sign-off table from the results on disk; writes OPEN.md (figures not yet met)"
	@echo "make open       OPEN.md from the records on disk, printed"
	@echo "make release    tag a release: refused while the sign-off fails or OPEN.md holds a row"
	@echo "make tools      check ngspice, magic, netgen, klayout and PDK_ROOT"
	@echo "make gmid       ngspice gm/ID sweeps, lookup tables, amplifier sizing (reports/sizing.md)"
	@echo "make hand       symbolic SMC/SMFFC model, PSRR, MiM density (reports/hand_model.md)"
	@echo "make milestone  review of the brief's table, gain plan (reports/milestone1.md)"
	@echo "make bias       PTAT characterisation over temperature, corners, both model libraries (reports/kuwen_ptat.md)"
	@echo "make netlist    every block's schematic netlist in build/netlist/"
	@echo "make sim        every block's benches, short form, tt 27 C"
	@echo "make corners    every block's benches, full form, 5 corners x 3 temperatures + supply +-5 %"
	@echo "make mc         every block's Monte Carlo, full sample count"
	@echo "make check      CI set (tt 27, ss 85, ff -20) + Monte Carlo, every row against the spec; reports"
	@echo "make check-full corners + full Monte Carlo against the spec; reports"
	@echo "make signoff-full every block, every MOS and R/C corner, temperature, supply, both Monte Carlos, schematic and extracted (reports/signoff_full.md; FORM=short|full)"
	@echo "make layout     Magic layouts of every block's cells, pictures and areas"
	@echo "make drc        Magic drc(full) and KLayout sky130A_mr.drc (feol, beol) on the written GDS"
	@echo "make lvs        Magic extraction of the GDS against the schematic netlist in netgen, and the round trip"
	@echo "make rules      layout rule script: guard ring, input pair, banks and pnp common-centroid"
	@echo "make pex        R+C extraction of the written GDS: build/pex/<cell>.rcx.spice"
	@echo "make postlayout every extracted block's benches and Monte Carlo on its extracted netlist (view rcx)"
	@echo "make faults     every planted fault of every block, applied to a copy; exit 1 if one is missed"
	@echo "make datasheet  docs/<block>.md from the records"
	@echo "make cace       cace/<block>.yaml: each spec in the CACE 5.2 datasheet format"
	@echo "make views      views/: xschem symbols and schematics, LEF abstracts, the amplifier's Verilog-A model; checked"
	@echo "make kpex       KLayout-PEX (the second extractor) in .venv-kpex (Python 3.12)"
	@echo "make coupling   the gain stage's couplings by two extractors, the cross-check on the bank (reports/coupling.md)"
	@echo "make agc-logic  kuwen_agc: Verilator lint and testbench, Yosys synthesis (no latches), SymbiYosys proofs"
	@echo "make logic-layout  the tile's logic macro: kuwen_agc (CODE_W 6) by Yosys read_slang + OpenROAD-flow-scripts on sky130_fd_sc_hd, GLS of the routed netlist, Magic and KLayout DRC, Magic+netgen LVS (build/logic/kuwen_agc/, reports/kuwen_agc_macro.md)"
	@echo "make logic-macro   its place and route only, unless current: GDS, LEF, powered netlist (Verilog, SPICE) in build/logic/kuwen_agc/"
	@echo "make cosim      kuwen_agc co-simulated (d_cosim) with the transistor chain, every bench at tt 27 C"
	@echo "make cosim-full the same over 2-200 mVpp in 2 dB steps"
	@echo "make cosim-postlayout  the co-simulation with the extracted chain (build/pex/*.rcx.spice)"
	@echo "make cosim-tile the co-simulation on the extracted tile with the routed logic (Icarus), tt 27 C"
	@echo "make test       run the tests (what CI runs)"
	@echo "make clean      remove build/"
	@echo "In one block: make -C blocks/<block> sim|corners|mc|check|check-full|layout|drc|lvs|rules|pex|postlayout|faults|datasheet"
	@echo "KUWEN_MODELS=ngspice selects libs.tech/ngspice instead of libs.tech/combined; KUWEN_BLOCKS adds block folders"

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
	@$(RUN) -m blocks.kuwen_amp.gmid_report

$(NPZ): | $(STAMP)
	@$(MAKE) --no-print-directory gmid

hand: setup tools $(NPZ)
	@echo "== hand model =="
	@$(RUN) -m blocks.kuwen_amp.hand.report

milestone: setup tools $(NPZ)
	@echo "== milestone one review =="
	@$(RUN) -m kuwen.milestone

bias: setup tools
	@$(RUN) -m blocks.kuwen_ptat.characterise

netlist sim corners mc check-full layout drc lvs rules pex datasheet: setup tools
	$(call each,$@,$(BLOCKS))

check: setup tools $(NPZ)
	$(call each,$@,$(BLOCKS))

postlayout: setup tools
	$(call each,$@,$(PEXED))

faults: setup tools $(NPZ)
	@$(RUN) -m kuwen.faults

cace: setup
	@$(RUN) -m kuwen.cace_export

# hand-over views of every block (xschem symbol and schematic, LEF, Verilog-A model), checked
views: setup tools
	@$(RUN) -m kuwen.views

# kuwen_agc (blocks/kuwen_agc): the logic's own checks, and its co-simulation with the transistor
# chain (d_cosim): every bench at tt 27 C, ss 85 C and ff -20 C and the two planted faults through
# the whole chain (schematic); the extracted chain from build/pex/*.rcx.spice at tt 27 C; and the
# 2 dB sweep of 2-200 mVpp
agc-logic: setup
	@$(RUN) -m blocks.kuwen_agc.logic

# the receiver tile's logic as a hard macro (kuwen/logic_macro.py): synthesis (Yosys read_slang),
# place and route (OpenROAD-flow-scripts, config in blocks/kuwen_agc/pnr/), the logic's testbench on
# the routed netlist, DRC on both decks, LVS against the routed netlist; the tile's views in
# build/logic/kuwen_agc/ (kuwen.logic_macro.macro() gives paths, size and pins)
logic-layout: setup tools
	@$(RUN) -m kuwen.logic_macro

# the tile's views only, rebuilt unless those on disk come from the same RTL, configuration and kit
logic-macro: setup tools
	@$(RUN) -m kuwen.logic_macro macro

cosim: setup tools
	@$(RUN) -m blocks.kuwen_agc.faults; a=$$?; \
	 $(RUN) -m kuwen.signoff --block kuwen_agc --cases tt_27,ss_85,ff_-20 --report --name schematic_kuwen_agc_cosim; b=$$?; \
	 exit $$(( a | b ))

cosim-full: setup tools
	@$(RUN) -m blocks.kuwen_agc.sweep

cosim-postlayout: setup tools
	@$(RUN) -m blocks.kuwen_agc.chain --rcx && \
	 $(RUN) -m kuwen.signoff --block kuwen_agc --view rcx --netlist build/netlist/kuwen_agc_chain_rcx.spice \
	   --cases tt --report --name rcx_kuwen_agc_cosim

# the co-simulation on the extracted receiver tile (issue 19): the tile's analog part extracted with
# R, C and coupling (blocks/kuwen_tile layout.py pex_analog) as the chain, the routed logic macro
# (Icarus, kuwen.logic_macro.cosim_model) in d_cosim; range and wake at 2 and 200 mVpp, tt 27 C
# (TILE_ROWS=... for others: the noise bench's false_wake_noise); the tile's power (VDD) from those
# runs becomes kuwen_tile's row power_vdd (its check, last). Not in `make test` (CI time).
TILE_ROWS ?= out_2mV,wake_2mV,settle_2mV,out_200mV,wake_200mV,settle_200mV
cosim-tile: setup tools logic-macro
	@$(MAKE) --no-print-directory -C blocks/kuwen_tile pex && \
	 $(RUN) -m blocks.kuwen_agc.chain --tile --logic routed && \
	 $(RUN) -m kuwen.signoff --block kuwen_agc --view tile_rcx --netlist build/netlist/kuwen_agc_chain_tile.spice \
	   --cases tt --rows $(TILE_ROWS) --report --name tile_rcx_kuwen_agc_cosim; a=$$?; \
	 $(MAKE) --no-print-directory -C blocks/kuwen_tile check; exit $$a

test: setup tools kpex
	@$(RUN) -m pytest -q --durations=12 tests

clean:
	rm -rf build
