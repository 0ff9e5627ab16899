# tomix build, tests, sign-off and review runs

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/tomix.toml
NGSPICE := SPICE_USERINIT_DIR=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice PDK=ihp-sg13g2 ngspice -b

.PHONY: all build tables gds rules test conversion signoff pending check review crossings mismatch schematic model-records sweeps release conversion-short step-sizing overload clean

all: check

# BUILD
# The gm/ID tables are generated sources, and rebuilding them must leave the committed copies unchanged.
tables:
	$(PYTHON) tools/gmid.py

build: tables gds
	git diff --exit-code --stat -- tools/gmid

# LAYOUT
# Every drawn cell is rebuilt from its script and its schematic's sizes, along with its picture.
DRAWN := tomix_gm tomix_quad tomix_load

gds:
	@for cell in $(DRAWN); do echo "$(PYTHON) layout/$$cell.py"; $(PYTHON) layout/$$cell.py || exit 1; done

rules: gds
	$(PYTHON) tools/rules.py $(DRAWN:%=build/gds/%.gds)

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
# It simulates the drawn cells from their layout, so it builds them first.
conversion: gds
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt --samples 0

# Every configuration in signoff/ runs whole. They run side by side, because the faults of the
# main configuration leave cores idle, and each prints its log once all are done. The pending
# list is printed whatever the verdict.
CONFIGS_RUN := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff:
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
