# tomix build, tests, sign-off and review runs

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/tomix.toml
NGSPICE := SPICE_USERINIT_DIR=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice PDK=ihp-sg13g2 ngspice -b

.PHONY: all build tables test conversion signoff pending check review clean

all: check

# BUILD
# The gm/ID tables are the only generated sources. Rebuilding them must leave the committed copies unchanged.
tables:
	$(PYTHON) tools/gmid.py

build: tables
	git diff --exit-code --stat -- tools/gmid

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

check: build test signoff

# REVIEW RUNS
include review/review.mk

clean:
	rm -rf build
