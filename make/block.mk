# The flow of one block, included by blocks/<block>/Makefile (three lines: BLOCK, ROOT, include).
# Every target runs from the repository root in the project's venv.
TOP  := $(abspath $(ROOT))
RUN  := cd $(TOP) && PYTHONPATH=$(TOP) $(TOP)/.venv/bin/python
SIGN := $(RUN) -m kuwen.signoff --block $(BLOCK)
FORM ?= full

.PHONY: netlist sim corners mc check check-full layout drc lvs rules pex postlayout faults datasheet \
        signoff-full-schematic signoff-full-rcx

netlist:     ; @$(RUN) -c "from kuwen import block; print(block.get('$(BLOCK)').netlist())"
sim:         ; @$(SIGN) --cases tt --name schematic_$(BLOCK)_tt
corners:     ; @$(SIGN) --cases full --form full --name schematic_$(BLOCK)_full
mc:          ; @$(SIGN) --cases none --mc full --seed 1001 --name schematic_$(BLOCK)_mc
check:       ; @$(SIGN) --cases ci --mc ci --seed 1 --report
check-full:  ; @$(SIGN) --cases full --form full --mc full --seed 1001 --report
layout drc lvs rules pex: ; @$(RUN) -m kuwen.layout.flow $@ --block $(BLOCK)
postlayout:
	@$(SIGN) --view rcx --cases ci --mc ci --seed 1; rc=$$?; \
	 $(RUN) -m kuwen.postlayout --block $(BLOCK) && exit $$rc
faults:      ; @$(RUN) -m kuwen.faults --block $(BLOCK)
datasheet:   ; @$(RUN) -m kuwen.datasheet --cell $(BLOCK)
# make signoff-full, one block (kuwen/signoff_full.py): every case of kuwen/cases.py FULL (MOS x
# temperature x supply, MOS x R/C extremes x temperature) and the full Monte Carlo twice, mismatch
# only (tt_mm) and process with mismatch (mc_mm); the schematic, then the extracted netlist (rcx).
# Run in parts (nom, rlcl, rhch, rhcl, rlch, mc, mc_mm; PARTS=... picks some), KUWEN_JOBS decks at
# a time; a part whose records are complete for this netlist and form is skipped, so a stopped run
# resumes. FORCE=1 runs them again.
PARTS ?=
SFULL = $(RUN) -m kuwen.signoff_full run --block $(BLOCK) --form $(FORM) $(if $(PARTS),--parts $(PARTS)) $(if $(FORCE),--force)
signoff-full-schematic:
	@$(SFULL) --view schematic
signoff-full-rcx:
	@$(SFULL) --view rcx; a=$$?; $(RUN) -m kuwen.postlayout --block $(BLOCK); exit $$a
