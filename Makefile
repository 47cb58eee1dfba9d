# liawake-lna: one bench through `signoff sim` at one corner and point,
# and the whole sign-off as the test command.
#
#   make sparams CORNER=slow TEMP=85   S-parameters; leaves build/lna_<corner>_<vdd>V_<temp>C.s2p
#   make noise CORNER=fast             noise figure from .noise
#   make twotone                       IIP3, tones at 5.4 and 5.6 GHz
#   make wake                          wake-up time and power (wake), off current (off)
#   make check                         the whole sign-off: signoff run, then signoff/pending
#
# CORNER is one of the corners of signoff/liawake.limits.toml (default tt);
# VDD and TEMP default to that corner's own supply and temperature.

SHELL  := /bin/bash
CONFIG := signoff/liawake.toml
LIMITS := signoff/liawake.limits.toml
CORNER ?= tt

# the corners and their own points, read from the locked limits
corners := $(shell awk '/^\[\[corner\]\]/{c=1} c && /^name *=/{gsub(/[" ]/,"",$$0); sub(/name=/,""); printf "%s ", $$0; c=0}' $(LIMITS))
corner_key = $(shell awk -v want='$(CORNER)' -v key='$(1)' '/^\[\[corner\]\]/{c=0} /^name *=/{gsub(/[" ]/,""); c=($$0=="name=" want)} c && $$1==key {print $$3; exit}' $(LIMITS))

VDD  ?= $(call corner_key,vdd)
TEMP ?= $(call corner_key,temp)
SIM   = signoff sim $(CONFIG) $(1) --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) --samples 0

.PHONY: sparams noise twotone wake check corner-known core readme-table

corner-known:
	@if [ -z "$(filter $(CORNER),$(corners))" ]; then \
	  echo "make: unknown CORNER '$(CORNER)'; the corners are: $(strip $(corners))" >&2; exit 2; fi
	@if [ -z "$(VDD)" ] || [ -z "$(TEMP)" ]; then \
	  echo "make: no supply or temperature for CORNER '$(CORNER)' in $(LIMITS)" >&2; exit 2; fi

sparams: corner-known
	$(call SIM,sparams)
	@run=$$(ls -d build/signoff/liawake.sim.sparams/spec/sparams/$(CORNER)_*/ | head -n 1); \
	 test -f "$$run/lna.s2p" || { echo "make: the sparams run left no Touchstone file in $$run" >&2; exit 1; }; \
	 cp "$$run/lna.s2p" build/lna_$(CORNER)_$(VDD)V_$(TEMP)C.s2p && echo "Touchstone: build/lna_$(CORNER)_$(VDD)V_$(TEMP)C.s2p"

noise: corner-known
	$(call SIM,noise)

twotone: corner-known
	$(call SIM,twotone)

wake: corner-known
	$(call SIM,wake)
	$(call SIM,off)

# the test command: the whole sign-off (its last line is the verdict), then
# the open list; the model's Zin tests join here once the model exists
check:
	@status=0; signoff run $(CONFIG) || status=$$?; \
	 echo "--- signoff/pending: what is not met or not built yet ---"; \
	 cat signoff/pending || status=1; exit $$status

core:
	@echo "make core: the drawn core (layout/core.py, DRC, LVS, extraction) is not built yet; see signoff/pending" >&2; exit 2

# The README's table of results is generated: it is spec/table.md of the
# last `signoff run` (make check), spliced between the README's markers.
TABLE := build/signoff/liawake/spec/table.md
readme-table:
	@test -f $(TABLE) || { echo "make: no $(TABLE); run make check first" >&2; exit 1; }
	@awk -v t="$(TABLE)" '/<!-- results:begin/ {print; while ((getline l < t) > 0) print l; skip=1; next} /<!-- results:end/ {skip=0} !skip' README.md > README.md.new && mv README.md.new README.md
	@echo "README.md: table of results replaced from $(TABLE)"
