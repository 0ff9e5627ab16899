# tomix build, tests, sign-off and review runs

SIGNOFF ?= signoff
CONFIG := signoff/tomix.toml
NGSPICE := SPICE_USERINIT_DIR=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice PDK=ihp-sg13g2 ngspice -b

.PHONY: all setup environment build tables gds merged rules test conversion signoff pending check review crossings mismatch schematic model-records sweeps release conversion-short step-sizing overload clean

all: check

# PYTHON ENVIRONMENT
# Debian's python3 refuses pip (PEP 668), so the packages go into a virtual environment whose
# bin leads PATH for every recipe, post script and fault build. Without one, the python3 already
# on PATH is used as long as it holds the pinned packages.
VENV ?= $(CURDIR)/.venv
PYTHON ?= python3
export PATH := $(VENV)/bin:$(PATH)

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	test -x $(VENV)/bin/python3 || python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q -r requirements.txt
	touch $@

environment:
	@$(PYTHON) -c 'import importlib.metadata as meta; pins = [line.strip().split("==") for line in open("requirements.txt") if "==" in line]; raise SystemExit(not all(meta.version(name) == version for name, version in pins))' 2> /dev/null \
		|| { echo "make: $$(command -v $(PYTHON)) lacks the packages of requirements.txt, run make setup first" >&2; exit 1; }

tables gds merged rules test conversion signoff: | environment

# BUILD
# The gm/ID tables are generated sources, and rebuilding them must leave the committed copies unchanged.
tables:
	$(PYTHON) tools/gmid.py

build: tables merged
	git diff --exit-code --stat -- tools/gmid

# LAYOUT
# Every drawn cell is rebuilt from its script and its schematic's sizes, along with its picture.
# The benches simulate each cell with MOS from its Magic extraction with the fingers of every
# PCell joined into one instance, as the layout script lists them, because the kit's MOS card is
# written for one instance with ng for each drawn device.
DRAWN := tomix_bias tomix_term tomix_gm tomix_quad tomix_load tomix_lobuf tomix_ifbuf
MERGED := $(filter-out tomix_load,$(DRAWN))

define merge_cell
$(SIGNOFF) extract layout/extract.toml $(1) && \
$(PYTHON) tools/merge.py build/extracted/$(1).spice build/merged/$(1).spice --drawn build/gds/$(1).drawn.json
endef

gds:
	@for cell in $(DRAWN); do echo "$(PYTHON) layout/$$cell.py"; $(PYTHON) layout/$$cell.py || exit 1; done

# Extraction stops on a layout that does not match its schematic, so a fault planted in a layout
# is built with gds alone and left to the lvs check.
merged: gds
	@mkdir -p build/merged
	@$(foreach cell,$(MERGED),$(call merge_cell,$(cell)) || exit 1;)

# The review runs read the drawn cells too, and take them from here.
GDS_FILES := $(DRAWN:%=build/gds/%.gds)
MERGED_FILES := $(MERGED:%=build/merged/%.spice)

$(GDS_FILES): build/gds/%.gds: layout/%.py layout/kit.py layout/pcells.py layout/png.py circuits/%.spice | environment
	$(PYTHON) layout/$*.py

$(MERGED_FILES): build/merged/%.spice: build/gds/%.gds tools/merge.py | environment
	@mkdir -p build/merged
	$(call merge_cell,$*)

rules: gds
	$(PYTHON) tools/rules.py $(DRAWN:%=build/gds/%.gds)

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
# It simulates the drawn cells from their layout, so it builds them first.
conversion: merged
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt --samples 0

# Every configuration in signoff/ runs whole. They run side by side, because the faults of the
# main configuration leave cores idle, and each prints its log once all are done. The pending
# list is printed whatever the verdict.
CONFIGS_RUN := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: merged
	@rm -rf build/ci && mkdir -p build/ci
	@for config in $(CONFIGS_RUN); do \
		name=$$(basename $$config .toml); \
		( $(SIGNOFF) run $$config > build/ci/$$name.log 2>&1; echo $$? > build/ci/$$name.status ) & \
	done; wait
	@status=0; \
	for config in $(CONFIGS_RUN); do \
		name=$$(basename $$config .toml); \
		echo "== $(SIGNOFF) run $$config"; \
		cat build/ci/$$name.log; \
		[ "$$(cat build/ci/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: build rules test signoff

# REVIEW RUNS
include review/review.mk
include review/overload.mk

clean:
	rm -rf build
