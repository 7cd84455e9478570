# trio-ohm flows. `make setup` makes .venv and checks the tools; `make test` runs the fast tests.
PY      := .venv/bin/python
TRIO    := .venv/bin/trio-ohm
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
STAMP   := .venv/.trio-ohm-installed

.PHONY: setup check-tools test test-all demo characterize spec-evidence clean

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

clean:
	rm -rf build
