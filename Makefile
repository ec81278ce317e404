# cesta-cap build and test

SHELL := /bin/bash
CONFIG := signoff/cesta_cap.toml
CORNER ?= tt
BENCH ?= convert

.PHONY: all convert sim test unit signoff pending clean rules rules-test

all: test

# Read a 12 pF sensor at typical and print the periods and the reading
convert:
	signoff sim $(CONFIG) convert --corner $(CORNER) | grep -E '^convert|period_(offset|reference|sensor)_ns|sensor_pf|row function'

# Run one bench at one corner while designing
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the measurement tests
unit:
	@mkdir -p build
	set -o pipefail; tclsh tests/post_test.tcl | tee build/unit.log

# Run every configuration through signoff, then print the open items
signoff:
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Run everything, print the open items even when sign-off fails, end on the test count
test: unit
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	echo "sign-off exit status $$status"; \
	grep -E '^[0-9]+ passed, [0-9]+ failed$$' build/unit.log; exit $$status

# Test the latch-up and wide-metal spacing checker on generated layouts
rules-test:
	@mkdir -p build
	set -o pipefail; tclsh tests/rules_test.tcl | tee build/rules_test.log

# Check the core layout for LU.b and wide-metal spacing, failing on any violation
rules:
	tclsh layout/rules/check_rules.tcl -strict build/layout/cesta_core.gds cesta_core

clean:
	rm -rf build spec
