# cesta-cap build and test

SHELL := /bin/bash
CONFIG := signoff/cesta_cap.toml
CORNER ?= tt
BENCH ?= convert
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all convert sim test unit layout picture signoff pending clean rules rules-test

all: test

# Read a 12 pF sensor at typical and print the periods and the reading
convert: layout
	signoff sim $(CONFIG) convert --corner $(CORNER) | grep -E '^convert|period_(offset|reference|sensor)_ns|sensor_pf|row function'

# Run one bench at one corner while designing
sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the measurement tests
unit:
	@mkdir -p build
	set -o pipefail; tclsh tests/post_test.tcl | tee build/unit.log

# Draw cesta_core and write its GDS in a fresh Magic run
# Magic writes the rppd without EXTBlock (111/0), which the kit's LVS needs, so extblock.py adds it.
layout: build/layout/cesta_core.gds

build/layout/cesta_core.gds: layout/cesta_core.tcl layout/extblock.py
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/cesta_core.tcl > draw.log 2>&1
	grep '^cesta_core:' build/layout/draw.log
	cd build/layout && printf 'load cesta_core\ngds write cesta_core\nquit -noprompt\n' | $(MAGIC) > gds.log 2>&1
	$(PYTHON_EXE) layout/extblock.py $@

# Draw the layout picture for the documentation
picture: build/layout/cesta_core.gds
	$(PYTHON_EXE) layout/plot.py $< $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp doc/cesta_core_layout.png

# Run every configuration through signoff, then print the open items
signoff: layout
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
