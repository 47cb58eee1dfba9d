# liawake-lna: the benches through `signoff sim` at one corner and point, the
# drawn core, the model and the whole sign-off (make check, the test command)
# CORNER is a corner of signoff/liawake.limits.toml (default tt); VDD and TEMP
# default to that corner's own supply and temperature. The README lists the
# targets.

SHELL  := /bin/bash
CONFIG := signoff/liawake.toml
LIMITS := signoff/liawake.limits.toml
CORNER ?= tt

# the corners and their own points, read from the locked limits
corners := $(shell awk '/^\[\[corner\]\]/{c=1} c && /^name *=/{gsub(/[" ]/,"",$$0); sub(/name=/,""); printf "%s ", $$0; c=0}' $(LIMITS))
# $(call corner_of,CORNER,KEY): KEY (vdd, temp) of that corner's own point
corner_of = $(shell awk -v want='$(1)' -v key='$(2)' '/^\[\[corner\]\]/{c=0} /^name *=/{gsub(/[" ]/,""); c=($$0=="name=" want)} c && $$1==key {print $$3; exit}' $(LIMITS))
corner_key = $(call corner_of,$(CORNER),$(1))

VDD  ?= $(call corner_key,vdd)
TEMP ?= $(call corner_key,temp)
SIM   = signoff sim $(CONFIG) $(1) --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) --samples 0

.PHONY: sparams noise twotone wake check corner-known core gds extracted png kit-known readme-table zin-tests band-tests energy-tests datasheet model-params model model-tools crossings

corner-known:
	@if [ -z "$(filter $(CORNER),$(corners))" ]; then \
	  echo "make: unknown CORNER '$(CORNER)'; the corners are: $(strip $(corners))" >&2; exit 2; fi
	@if [ -z "$(VDD)" ] || [ -z "$(TEMP)" ]; then \
	  echo "make: no supply or temperature for CORNER '$(CORNER)' in $(LIMITS)" >&2; exit 2; fi

sparams: corner-known extracted
	$(call SIM,sparams)
	@run=$$(ls -d build/signoff/liawake.sim.sparams/spec/sparams/$(CORNER)_*/ | head -n 1); \
	 test -f "$$run/lna.s2p" || { echo "make: the sparams run left no Touchstone file in $$run" >&2; exit 1; }; \
	 cp "$$run/lna.s2p" build/lna_$(CORNER)_$(VDD)V_$(TEMP)C.s2p && echo "Touchstone: build/lna_$(CORNER)_$(VDD)V_$(TEMP)C.s2p"

noise: corner-known extracted
	$(call SIM,noise)

twotone: corner-known extracted
	$(call SIM,twotone)

wake: corner-known extracted
	$(call SIM,wake)
	$(call SIM,off)

# The SystemVerilog model (model/liawake_lna.sv). Its parameters at each
# corner's own point come from three benches run there: modelparams (the
# devices' small-signal quantities, --schematic so that they keep their
# names), wake (the envelope's fit; the three run at once, ~7 min) and
# sparams (the check of the model's Av1 and Re[Zin]); model/params.py then
# adds the extracted wiring and writes model/params_<corner>.svh.
MODEL_RUNS := build/model
MODEL_SIM = signoff sim $(CONFIG) $(2) --corner $(1) --at vdd=$(call corner_of,$(1),vdd) --at temp=$(call corner_of,$(1),temp) --samples 0

model-tools:
	@for t in signoff ngspice iverilog vvp python3; do command -v $$t >/dev/null 2>&1 || \
	  { echo "make: $$t is not on PATH; the model's parameters and bench need it" >&2; exit 2; }; done
	@python3 -c 'import numpy' 2>/dev/null || { echo "make: python3 has no numpy; model/params.py needs it" >&2; exit 2; }

model-params: model-tools extracted
	@mkdir -p $(MODEL_RUNS) && rm -rf $(MODEL_RUNS)/*.modelparams $(MODEL_RUNS)/*.sparams $(MODEL_RUNS)/*.wake
	@# signoff sim's status also counts the bench's other rows at that point (wake's power row
	@# is tt's alone), so each run is judged by what model/params.py reads from it
	$(foreach c,$(corners),$(call MODEL_SIM,$(c),modelparams) --schematic --out $(MODEL_RUNS)/$(c).modelparams > $(MODEL_RUNS)/$(c).modelparams.log 2>&1 || true;)
	$(foreach c,$(corners),$(call MODEL_SIM,$(c),sparams) --out $(MODEL_RUNS)/$(c).sparams > $(MODEL_RUNS)/$(c).sparams.log 2>&1 || true;)
	$(foreach c,$(corners),( $(call MODEL_SIM,$(c),wake) --out $(MODEL_RUNS)/$(c).wake > $(MODEL_RUNS)/$(c).wake.log 2>&1 || true ) &) wait
	$(foreach c,$(corners),python3 model/params.py --corner $(c) --vdd $(call corner_of,$(c),vdd) --temp $(call corner_of,$(c),temp) \
	  --params $(MODEL_RUNS)/$(c).modelparams --wake $(MODEL_RUNS)/$(c).wake --sparams $(MODEL_RUNS)/$(c).sparams \
	  --out model/params_$(c).svh &&) true

# the model bench at CORNER: the model's parameters made there, S21 of the
# transistors and of the model, and their difference at 5.5 GHz (s21_err_db,
# the locked row model_s21); the same for the committed parameters
# (shipped_s21_err_db, row model_shipped)
model: corner-known model-tools extracted
	$(call SIM,model)

# The crossings, outside CI: each block's shortest bench with the passives
# against the transistors (slow MOS and HBT with bcs resistors and
# capacitors, fast with wcs), and the drawn core's block rows over the box
# at slow and fast too (scripts/crossings.sh, about 5 CPU-min on one core);
# prints signoff's tables, fails on a missed row
crossings: extracted
	bash scripts/crossings.sh

# the test command: draw the core, run the model's Zin tests and the
# benches' band and wake energy tests, sign off the core (drc, lvs, pex and
# its block rows), then the whole macro (its last line is the verdict), then
# the open list
check: extracted
	@status=0; $(MAKE) --no-print-directory zin-tests || status=$$?; \
	 $(MAKE) --no-print-directory band-tests || status=$$?; \
	 $(MAKE) --no-print-directory energy-tests || status=$$?; \
	 signoff run signoff/core.toml || status=$$?; \
	 signoff run $(CONFIG) || status=$$?; \
	 echo "--- signoff/pending: what is not met or not built yet ---"; \
	 cat signoff/pending || status=1; exit $$status

# The model's Zin tests: the specification's four hand-worked cases
# (tests/cases/zin.toml) on model/liawake_lna.sv under Icarus; prints
# "zin tests: N passed, M failed". Then the case file's own tests: a
# missing or garbled case file must fail them.
zin-tests:
	@command -v iverilog >/dev/null 2>&1 && command -v vvp >/dev/null 2>&1 || \
	  { echo "make: iverilog and vvp (Icarus Verilog) are not on PATH; the Zin tests need them" >&2; exit 2; }
	python3 tests/model/zin_tests.py
	python3 tests/model/case_file_tests.py

# The benches' measuring fragments on known inputs, each case with its answer
# worked by hand (tests/decks/deck_tests.py); each prints "NAME tests: N
# passed, M failed". band: benches/band.inc (the sparams bench's band
# figures) on known sweeps, and garbled ones that must print no figure.
# energy: benches/wake_energy.inc (the wake bench's wake energy) on pwl
# supply currents of known charge.
band-tests:
	@command -v ngspice >/dev/null 2>&1 || { echo "make: ngspice is not on PATH; the band tests need it" >&2; exit 2; }
	python3 tests/decks/deck_tests.py band tests/decks/band.sp

energy-tests:
	@command -v ngspice >/dev/null 2>&1 || { echo "make: ngspice is not on PATH; the wake energy tests need it" >&2; exit 2; }
	python3 tests/decks/deck_tests.py "wake energy" tests/decks/wake_energy.sp

# The drawn core: one KLayout script writes both cells' GDS (never committed)
KLAYOUT_PATH_KIT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS := build/gds/lna_input.gds build/gds/lna_bias.gds

kit-known:
	@command -v klayout >/dev/null 2>&1 || { echo "make: klayout is not on PATH; the core is drawn by layout/core.py in KLayout" >&2; exit 2; }
	@test -n "$(PDK_ROOT)" && test -d "$(KLAYOUT_PATH_KIT)" && test -f "$(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds" || \
	  { echo "make: the IHP SG13G2 kit is not under PDK_ROOT ('$(PDK_ROOT)'): need $(KLAYOUT_PATH_KIT) and libs.ref/sg13g2_pr/gds/sg13g2_pr.gds" >&2; exit 2; }

# KLAYOUT_TMP: the kit's PCell library writes its preprocessed modules to
# the temporary folder under fixed names and deletes them, so two KLayout
# runs at once (two faults' builds) broke each other; each checkout gets its
# own (design note 22)
KLAYOUT_TMP = $(CURDIR)/build/gds/tmp

gds: kit-known
	@mkdir -p build/gds $(KLAYOUT_TMP) && rm -f $(GDS)
	TMPDIR=$(KLAYOUT_TMP) KLAYOUT_PATH=$(KLAYOUT_PATH_KIT) klayout -zz -r layout/core.py > build/gds/core.log 2>&1 || \
	  { cat build/gds/core.log >&2; echo "make: layout/core.py failed" >&2; exit 1; }
	@grep '^core.py:' build/gds/core.log
	@for f in $(GDS); do test -s $$f || { echo "make: layout/core.py left no $$f" >&2; exit 1; }; done

# The netlists that the macro's benches simulate: signoff's extraction of
# both drawn cells (Magic, capacitance only), and lna_bias's with each MOS's
# fingers merged back into one device (layout/merge_fingers.py: Magic makes
# a device of every finger, which made the transients ~3x slower)
extracted: gds
	signoff extract signoff/core.toml lna_input lna_bias
	python3 layout/merge_fingers.py build/extracted/lna_bias.spice build/extracted/lna_bias.merged.spice

# the committed pictures of the drawn cells (doc/lna_input.png, doc/lna_bias.png)
png: gds
	mkdir -p $(KLAYOUT_TMP) && TMPDIR=$(KLAYOUT_TMP) KLAYOUT_PATH=$(KLAYOUT_PATH_KIT) klayout -zz -r layout/png.py

# make core: draw, then drc, lvs, pex and the two block rows of the core,
# then the sparams bench on the extracted netlists at CORNER
core: corner-known extracted
	signoff run signoff/core.toml
	$(call SIM,sparams)

# The README's table of results is generated: it is spec/table.md of the
# last `signoff run` (make check), spliced between the README's markers.
TABLE := build/signoff/liawake/spec/table.md
readme-table:
	@test -f $(TABLE) || { echo "make: no $(TABLE); run make check first" >&2; exit 1; }
	@awk -v t="$(TABLE)" '/<!-- results:begin/ {print; while ((getline l < t) > 0) print l; skip=1; next} /<!-- results:end/ {skip=0} !skip' README.md > README.md.new && mv README.md.new README.md
	@echo "README.md: table of results replaced from $(TABLE)"

# The datasheet: scripts/datasheet.py reads one run of `signoff run
# signoff/liawake.toml` (RUN) and the core's (CORE_RUN, for area and wiring)
# and writes doc/datasheet.md and its plots (scripts/plots.py). Not part of
# make check: it is made from the CI run afterwards. The plots need
# matplotlib, from PyPI into a venv of the project's own (build/venv, the
# versions pinned in scripts/requirements.txt).
RUN      ?= build/signoff/liawake
CORE_RUN ?= build/signoff/core
COMMIT   ?=
# PENDING: the open list to print, where it was brought up to date after the run
PENDING  ?=
# CROSSINGS: the folder of make crossings, with the commit it ran on
CROSSINGS ?=
CROSSINGS_COMMIT ?=
VENV     := build/venv

$(VENV)/installed: scripts/requirements.txt
	python3 -m venv $(VENV) || { echo "make: python3 -m venv failed; the datasheet's plots need a venv" >&2; exit 2; }
	$(VENV)/bin/pip install --disable-pip-version-check -q -r scripts/requirements.txt
	touch $@

datasheet: $(VENV)/installed
	$(VENV)/bin/python scripts/datasheet.py --run $(RUN) --core $(CORE_RUN) $(if $(COMMIT),--commit $(COMMIT)) $(if $(PENDING),--pending $(PENDING)) $(if $(CROSSINGS),--crossings $(CROSSINGS) --crossings-commit $(CROSSINGS_COMMIT))
