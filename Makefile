# trio-ohm flows. `make setup` makes .venv and checks the tools; `make test` runs the fast tests.
SHELL   := /bin/bash
PY      := .venv/bin/python
TRIO    := .venv/bin/trio-ohm
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
STAMP   := .venv/.trio-ohm-installed

.PHONY: setup check-tools test test-all demo characterize spec-evidence clean blocks unmet release release-check

setup: $(STAMP) check-tools

$(STAMP): pyproject.toml
	test -x $(PY) || python3 -m venv .venv
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $(STAMP)

check-tools:
	@missing=""; \
	for t in ngspice klayout magic xschem openvaf; do \
	  command -v $$t >/dev/null || missing="$$missing $$t"; done; \
	test -d "$(PDK_ROOT)/ihp-sg13g2" || missing="$$missing PDK_ROOT/ihp-sg13g2($(PDK_ROOT))"; \
	if [ -n "$$missing" ]; then echo "setup: missing:$$missing (install them or fix PATH / PDK_ROOT)"; exit 1; fi; \
	echo "setup: ngspice, klayout, magic, xschem, openvaf and $(PDK_ROOT)/ihp-sg13g2 found"

test: setup
	$(PY) -m pytest -q -n auto

test-all: setup
	$(PY) -m pytest -q -n auto -m ''

characterize: setup
	$(TRIO) kit characterize --kit sg13g2

# The main job on the default design: size, build (netlists; layout once the layout stage lands), verify over
# typ/fs/sf, -40..125 C and 40 Monte Carlo draws, then the views and the datasheet (build/gs/datasheet/).
demo: setup
	$(TRIO) size --kit sg13g2 --supply 3.3 --use gain-set -o build/gs-sizing
	$(TRIO) build gain-set --pairs 2 -o build/gs
	@# the datasheet is written even when a row fails; the failure is still the demo's exit status
	$(TRIO) verify build/gs --corners typ,fs,sf --mc 40 --seed 11; status=$$?; \
	  $(TRIO) views build/gs && exit $$status

spec-evidence: setup
	$(TRIO) spec-evidence -o docs

# Issue 7: the six committed blocks. Each is its own target (make blocks/gain-set-pair) working in its own
# build/blocks/NAME/, so `make -j2 blocks` is safe (BLOCK_JOBS=4 then keeps 2 x 4 ngspice processes on 8 cores).
# A block: size -> build (layout, fill, full DRC, LVS, extraction) -> signoff (verify both views over
# typ,fs,sf,ss,ff x -40,27,125 C with BLOCK_MC Monte Carlo draws each, views) -> blocks/NAME/ (signoff.md).
# `make blocks` keeps going past a failing block (-k) and ends with one PASS/FAIL line per block.
BLOCKS     := gain-set gain-set-pair filter-tune filter-tune-pair micro-bias micro-bias-pair gain-set-ln gain-set-ln-pair
BLOCK_MC   ?= 200
BLOCK_JOBS ?=
# BLOCK_MERGE=0: extract every finger as its own device (about 3x slower extracted Monte Carlo); the default
# merges parallel fingers into the PCell form w = n W, ng = n, as the schematic (docs/verification.md)
BLOCK_MERGE ?= 1
export TRIO_OHM_PEX_MERGE := $(BLOCK_MERGE)
BLOCK_TARGETS := $(addprefix blocks/,$(BLOCKS))
.PHONY: $(BLOCK_TARGETS)

blocks: setup
	@echo "blocks: $(BLOCKS) opamp (MC $(BLOCK_MC) per condition; logs in build/blocks/NAME.log)"
	-@$(MAKE) --no-print-directory -k $(BLOCK_TARGETS) blocks/opamp
	@for b in $(BLOCKS) opamp; do \
	  s=$$(grep -m1 -o 'PASS\|FAIL' blocks/$$b/signoff.md 2>/dev/null || echo 'NOT MADE'); \
	  echo "blocks/$$b: $$s"; done
	@$(PY) -c "import json, sys; sys.exit(0 if all(json.load(open(f'blocks/{b}/signoff.json'))['pass'] for b in '$(BLOCKS) opamp'.split()) else 1)" 2>/dev/null

define BLOCK_RULE
blocks/$(1): setup
	@set -o pipefail; W=build/blocks/$(1); rm -rf $$$$W blocks/$(1); mkdir -p $$$$W; \
	echo "blocks/$(1): [1/3] size $(2)"; \
	$(TRIO) size --use $(2) -o $$$$W/sizing > $$$$W/size.out || exit 1; \
	echo "blocks/$(1): [2/3] build --pairs $(3) (layout, fill, DRC, LVS, extraction)"; \
	$(TRIO) build $(2) --pairs $(3) --sizing $$$$W/sizing/sizing.json -o $$$$W/build 2>&1 | tee $$$$W.log | sed 's|^|blocks/$(1):   |'; \
	test -f $$$$W/build/build.json || exit 1; \
	echo "blocks/$(1): [3/3] signoff (both views, 15 conditions, MC $(BLOCK_MC))"; \
	$(TRIO) signoff $$$$W/build -o blocks/$(1) --mc $(BLOCK_MC) $(if $(BLOCK_JOBS),--jobs $(BLOCK_JOBS)) \
	  --command "make blocks/$(1)" 2>&1 | tee -a $$$$W.log | sed 's|^|blocks/$(1):   |'
endef
$(foreach b,$(BLOCKS),$(eval $(call BLOCK_RULE,$(b),$(patsubst %-pair,%,$(b)),$(if $(filter %-pair,$(b)),2,1))))

# Issue 16: the op-amp block (src/trio_ohm/blocks/opamp/) on the shared flow, like the VCR blocks, in
# build/blocks/opamp/: trio-ohm build (layout, fill, full DRC, LVS, extraction) -> trio-ohm signoff (the shared
# verify runner on both views over the spec's 15 conditions with BLOCK_MC Monte Carlo draws each (seeds from the
# spec's mc_seed), views: symbol, LEF, Verilog-A checked against the extracted netlist; datasheet; the passive
# corners) -> OPAMP_OUT. The two views run at once, OPAMP_JOBS ngspice processes each (2 x OPAMP_JOBS in all).
# Long: about 53 min wall on 3 ngspice processes with an empty simulation cache (docs/verification.md).
OPAMP_JOBS ?= 1
OPAMP_OUT  ?= blocks/opamp
.PHONY: blocks/opamp
blocks/opamp: setup
	@set -o pipefail; W=build/blocks/opamp; rm -rf $$W; mkdir -p $$W; \
	echo "blocks/opamp: [1/2] build (layout, fill, DRC, LVS, extraction)"; \
	$(TRIO) build opamp -o $$W/build 2>&1 | tee $$W.log | sed 's|^|blocks/opamp:   |'; \
	test -f $$W/build/build.json || exit 1; \
	echo "blocks/opamp: [2/2] signoff (both views, 15 conditions, MC $(BLOCK_MC); views, datasheet, passive corners)"; \
	$(TRIO) signoff $$W/build -o $(OPAMP_OUT) --mc $(BLOCK_MC) --jobs $(OPAMP_JOBS) --command "make blocks/opamp" \
	  2>&1 | tee -a $$W.log | sed 's|^|blocks/opamp:   |'

# Issue 17: the low-noise op-amp for the INA's input stage, variant opamp-ln of the same block type (docs/spec-opamp-ln.md;
# sizing: python src/trio_ohm/blocks/opamp/size.py --variant opamp-ln), the same flow as blocks/opamp in
# build/blocks/opamp-ln/.
OPAMPLN_OUT ?= blocks/opamp-ln
.PHONY: blocks/opamp-ln
blocks/opamp-ln: setup
	@set -o pipefail; W=build/blocks/opamp-ln; rm -rf $$W; mkdir -p $$W; \
	echo "blocks/opamp-ln: [1/2] build (layout, fill, DRC, LVS, extraction)"; \
	$(TRIO) build opamp-ln -o $$W/build 2>&1 | tee $$W.log | sed 's|^|blocks/opamp-ln:   |'; \
	test -f $$W/build/build.json || exit 1; \
	echo "blocks/opamp-ln: [2/2] signoff (both views, 15 conditions, MC $(BLOCK_MC); views, datasheet, passive corners)"; \
	$(TRIO) signoff $$W/build -o $(OPAMPLN_OUT) --mc $(BLOCK_MC) --jobs $(OPAMP_JOBS) --command "make blocks/opamp-ln" \
	  2>&1 | tee -a $$W.log | sed 's|^|blocks/opamp-ln:   |'

# Issue 18: the GVCPR of seed 001 (round 2: its five-transistor core with its own rails, control and bias,
# trio_gvcpr3), its own flow in src/trio_ohm/blocks/gvcpr: size (the core's hand analysis + ngspice) -> layout, kit
# DRC (full deck), LVS, Magic extraction -> every bench on both views over the 15 conditions,
# MC BLOCK_MC each (3 ngspice processes) -> blocks/gvcpr/; then docs/comparison.md and docs/unmet.md from the
# committed sign-offs. Exit status: the sign-off's verdict.
.PHONY: blocks/gvcpr comparison
blocks/gvcpr: setup
	$(PY) -m trio_ohm.blocks.gvcpr.size --work build/gvcpr/size
	$(PY) -m trio_ohm.blocks.gvcpr.signoff -o blocks/gvcpr --mc $(BLOCK_MC) -j 3; s=$$?; \
	  $(MAKE) --no-print-directory comparison unmet && exit $$s

comparison: setup
	$(PY) -m trio_ohm.blocks.gvcpr.compare

# Issue 13 part 4: the one list of figures not yet met, docs/unmet.md, from the committed blocks/*/signoff.json.
# Regenerate it after `make blocks`; tests/test_unmet.py fails while it is out of date.
unmet: setup
	$(TRIO) unmet

# A release refuses (non-zero, one line naming the rows) while docs/unmet.md holds a row or is out of date;
# then the fast tests must pass.
release-check:
	@$(TRIO) unmet --release

release: setup release-check test
	@echo "release: every figure of every block met, docs/unmet.md current, fast tests pass"

clean:
	rm -rf build
