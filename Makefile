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
conversion:
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt --samples 0

# Every configuration in signoff/ runs whole. The pending list is printed whatever the verdict.
signoff:
	@status=0; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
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
