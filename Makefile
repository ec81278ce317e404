# cesta-cap build and test

SHELL := /bin/bash
CONFIG := signoff/cesta_cap.toml
CORNER ?= tt
BENCH ?= convert
JOBS ?= 8
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all convert sim test unit layout picture plots signoff pending clean rules rules-test leads crossings sweep pickup model-sweep model-counts model-noise model-power model-diff
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_PARAMS := $(foreach corner,$(MODEL_CORNERS),build/model/$(corner)/model.params)
MODEL_INPUTS := cells/cesta_model.sv benches/model/run.tcl benches/model/measure.tcl benches/model/period_tb.sv $(wildcard cells/*.spice benches/model/*.sp benches/include/*.sp)

all: test

# Read a 12 pF sensor and print the periods, the ratio and the reading on lines of their own
# The whole report of signoff goes to build/convert.log.
convert: layout
	@mkdir -p build
	set -o pipefail; signoff sim $(CONFIG) convert --corner $(CORNER) > build/convert.log 2>&1 || { tail -5 build/convert.log; exit 1; }
	@grep -E '^row function' build/convert.log
	@grep -E '^(period_(offset|reference|sensor)_ns|ratio|sensor_pf) = ' build/signoff/cesta_cap.sim.convert/spec/convert/$(CORNER)/post.log

# Run one bench at one corner while designing
sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the measurement tests
unit:
	@mkdir -p build
	set -o pipefail; tclsh tests/post_test.tcl | tee build/unit.log
	set -o pipefail; tclsh tests/seq_test.tcl | tee build/seq_test.log
	set -o pipefail; tclsh tests/model_test.tcl | tee build/model_test.log
	set -o pipefail; tclsh tests/power_test.tcl | tee build/power_test.log
	set -o pipefail; tclsh tests/flow_test.tcl | tee build/flow_test.log
	set -o pipefail; tclsh tests/sweep_test.tcl | tee build/sweep_test.log
	set -o pipefail; tclsh tests/diff_test.tcl | tee build/diff_test.log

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

# Draw the datasheet charts from a sign-off run (SPEC), naming the run (RUN)
SPEC ?= build/signoff/cesta_cap/spec
RUN ?= sign-off run
plots:
	tclsh doc/plots/plots.tcl $(SPEC) doc/plots "$(RUN)"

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
test: unit rules-test
	@status=0; $(MAKE) --no-print-directory rules || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	echo "rules and sign-off exit status $$status"; \
	cat build/unit.log build/seq_test.log build/model_test.log build/power_test.log build/flow_test.log build/sweep_test.log build/diff_test.log build/rules_test.log | awk '/^[0-9]+ passed, [0-9]+ failed$$/ { p += $$1; f += $$3; n++ } \
	    END { if (n != 8) { print "test counts missing"; exit 1 } print p " passed, " f " failed" }' || status=1; \
	exit $$status

# Test the latch-up and wide-metal spacing checker on generated layouts
rules-test:
	@mkdir -p build
	set -o pipefail; tclsh tests/rules_test.tcl | tee build/rules_test.log

# Check the core layout for LU.b and wide-metal spacing, failing on any violation
rules: layout
	tclsh layout/rules/check_rules.tcl -strict build/layout/cesta_core.gds cesta_core

# Sweep the lead resistance on fullscale and on the control loop's margin at every corner, outside CI
# The datasheet's lead limit is the largest resistance at which both ratio_16p and the margin hold.
leads: layout
	rm -rf build/leads
	mkdir -p build/leads
	-signoff sim $(CONFIG) fullscale --corner tt,ss_cold,ff_hot --at r_lead=100,250,500,1000 -j $(JOBS) --out build/leads/ratio > build/leads/ratio.log 2>&1
	-signoff sim $(CONFIG) stab_ctl --corner tt,ss_cold,ff_hot --at r_limit=100,250,500,1000 -j $(JOBS) --out build/leads/control > build/leads/control.log 2>&1
	-signoff sim signoff/cesta_core.toml stab_core --corner tt,ss_cold,ff_hot --at r_limit=100,250,500,1000 -j $(JOBS) --out build/leads/core > build/leads/core.log 2>&1
	printf '# Lead resistance sweep\n\nGenerated by `make leads` (benches/post/record.tcl) from the schematic with the drawn core extracted,\ncommit %s, %s. The first table is fullscale with r_lead on both pins, the second stab_ctl and the third\nstab_core (the extracted core alone) with r_limit on both pins in the limit cases. A run that stopped is listed with its reason.\n\n' \
	    "$$(git rev-parse --short HEAD)" "$$(date -u +%Y-%m-%d)" > doc/leads.md
	tclsh benches/post/record.tcl error_16p_pct,period_us,excursion_v,plate_at_closing_mv_sensor_sns_a,hold_margin_mv_sensor \
	    build/leads/ratio/spec/fullscale doc/leads.md
	tclsh benches/post/record.tcl pm_deg,pm_sensor16_rlimit_deg,pm_sensor16_reference_rlimit_deg,ugf_sensor16_rlimit_mhz \
	    build/leads/control/spec/stab_ctl doc/leads.md
	tclsh benches/post/record.tcl pm_deg,pm_sensor16_rlimit_deg,pm_sensor16_reference_rlimit_deg,ugf_sensor16_rlimit_mhz \
	    build/leads/core/spec/stab_core doc/leads.md

# Run the pick-up bench at every corner and record the release and hold figures, outside CI
pickup: layout
	rm -rf build/pickup
	mkdir -p build
	-signoff sim benches/pickup.toml pickup --corner tt,ss_cold,ff_hot -j 2 --out build/pickup > build/pickup.log 2>&1
	printf '# Pick-up at 1 pF\n\nGenerated by `make pickup` (benches/pickup.sp, benches/post/record.tcl) from the schematic with the drawn\ncore extracted, commit %s, %s. A run that stopped is listed with its reason. Each table is the second\ntransfer after a select change: hold_gap is V_CTL minus the highest V_INT (negative is an overshoot), dip\nis V_CTL minus the lowest V_INT after that while X still carries charge, hold_margin is that V_INT above\nVCMC, release_dip is the fall of V_INT in the 10 ns after M3 is released, then the time X takes to fall\nto 20 mV and X at the comparator'"'"'s falling edge.\n\n' \
	    "$$(git rev-parse --short HEAD)" "$$(date -u +%Y-%m-%d)" > doc/pickup.md
	tclsh benches/post/record.tcl hold_gap_mv_sensor,dip_mv_sensor,hold_margin_mv_sensor,release_dip_mv_sensor,x_empty_ns_sensor,x_at_trip_mv_sensor \
	    build/pickup/spec/pickup doc/pickup.md
	tclsh benches/post/record.tcl hold_gap_mv_reference,dip_mv_reference,hold_margin_mv_reference,release_dip_mv_reference,x_empty_ns_reference,x_at_trip_mv_reference \
	    build/pickup/spec/pickup doc/pickup.md

# Run each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: layout
	rm -rf build/crossings
	mkdir -p build/crossings
	printf '# Crossings\n\nGenerated by `make crossings` (benches/post/record.tcl) from the schematic with the drawn core extracted,\ncommit %s, %s. ss_cold at 1.32 V is slow, -20 C and high supply, ff_hot at 1.08 V is fast, 85 C and low supply,\nss_bcs is ss_cold with fast resistors and capacitors, ff_wcs is ff_hot with slow ones.\nA run that stopped is listed with its reason.\n\n' \
	    "$$(git rev-parse --short HEAD)" "$$(date -u +%Y-%m-%d)" > doc/crossings.md
	-signoff sim benches/crossings.toml convert startup stab_int stab_ctl comp --corner ss_cold --at vdd=1.32 -j $(JOBS) --out build/crossings/high > build/crossings/high.log 2>&1
	-signoff sim benches/crossings.toml convert startup stab_int stab_ctl comp --corner ff_hot --at vdd=1.08 -j $(JOBS) --out build/crossings/low > build/crossings/low.log 2>&1
	-signoff sim benches/crossings.toml convert startup stab_int stab_ctl comp --corner ss_bcs,ff_wcs -j $(JOBS) --out build/crossings/passive > build/crossings/passive.log 2>&1
	for bench in convert startup stab_int stab_ctl comp; do \
	    case $$bench in \
	        convert) figures=sensor_pf,error_pct,period_offset_ns,period_sensor_ns,hold_margin_mv_sensor,comparator_edges_most_sensor ;; \
	        startup) figures=start_us ;; \
	        stab_int) figures=pm_deg,gbw_mhz,iq_ua ;; \
	        stab_ctl) figures=pm_deg,ugf_reference_r100_mhz,ugf_sensor16_rlimit_mhz,m3_off_ua ;; \
	        comp) figures=hysteresis_mv,delay_ns,supply_ua ;; \
	    esac; \
	    printf '## %s\n\n' $$bench >> doc/crossings.md; \
	    for group in high low passive; do \
	        tclsh benches/post/record.tcl $$figures build/crossings/$$group/spec/$$bench doc/crossings.md || exit 1; \
	    done; \
	done

# Sweep the sensor at three corners and record every reading and stop, outside CI
# Each signoff sim keeps to SWEEP_JOBS ngspice runs at once. A run that stops is recorded, not fatal.
SWEEP_JOBS ?= 3
sweep: layout
	rm -rf build/sweep
	mkdir -p build/sweep
	printf '# Sensor sweep\n\nGenerated by `make sweep` (benches/post/sweep_record.tcl) from the schematic with the drawn core extracted,\ncommit %s, %s, with the decks of benches/sweep at tt, ss_cold and ff_hot.\n\n' \
	    "$$(git rev-parse --short HEAD)" "$$(date -u +%Y-%m-%d)" > doc/sweep.md
	printf 'convert reads sensors of 1, 3, 6, 10 and 14 pF. lambda joins a 5.6 pF sensor to the 8 pF reference. short joins SNS_A to\nSNS_B through 1 ohm, so OSC must stop in the sensor phase, and open leaves nothing between the leads. A simulator stop\n("timestep too small") is listed with its simulated time, the node that ngspice names (often a bystander) and the phase\nof the deck'"'"'s select schedule. A run whose OSC stopped while the simulation went on is listed apart.\n\n' >> doc/sweep.md
	-signoff sim benches/sweep.toml sweep_convert --corner tt,ss_cold,ff_hot --at c_sensor=1p,3p,6p,10p,14p -j $(SWEEP_JOBS) --out build/sweep/convert > build/sweep/convert.log 2>&1
	-signoff sim benches/sweep.toml sweep_lambda sweep_short sweep_open --corner tt,ss_cold,ff_hot -j $(SWEEP_JOBS) --out build/sweep/cases > build/sweep/cases.log 2>&1
	tclsh benches/post/sweep_record.tcl build/sweep doc/sweep.md 24

# Run the model bench at one corner for its parameter file, outside CI
# A run that fails leaves no parameter file and its log names the reason.
build/model/%/model.params: build/layout/cesta_core.gds $(MODEL_INPUTS)
	rm -rf build/model/$* build/model/$*-run
	mkdir -p build/model/$*
	-signoff sim $(CONFIG) model --corner $* --out build/model/$*-run > build/model/$*.log 2>&1
	-cp build/model/$*-run/spec/model/$*/model.params $@

# Sweep the three-signal reading from 1 to 16 pF with the model at every corner
model-sweep: $(MODEL_PARAMS)
	tclsh benches/model/records.tcl sweep doc/model_records.md build/model $(MODEL_CORNERS)
	tclsh benches/model/plot.tcl build/model/sweep_points.txt doc/model_sweep.png

# Count an 8 pF sensor over 16 to 1024 periods and work out the frame rate at every corner
model-counts: $(MODEL_PARAMS)
	tclsh benches/model/records.tcl counts doc/model_records.md build/model $(MODEL_CORNERS)

# Read 1, 8 and 16 pF over single-shot frames for each N from 32 to 1024 with the model's jitter
NOISE_PARAMS ?= build/model/tt/model.params
NOISE_FRAMES ?= 200
build/model/noise.txt: $(NOISE_PARAMS) cells/cesta_model.sv benches/model/records_tb.sv benches/model/records.tcl
	tclsh benches/model/records.tcl noise doc/model_records.md build/model $(NOISE_PARAMS) $(NOISE_FRAMES)

model-noise: build/model/noise.txt

# Read D over differential frames of cesta_seq around the model, for each N and over a fine C0 sweep
DIFF_PARAMS ?= build/model/tt/model.params
DIFF_FRAMES ?= 200
DIFF_SWEEP_FRAMES ?= 40
model-diff: $(DIFF_PARAMS) cells/cesta_model.sv cells/cesta_seq.sv benches/model/diff_tb.sv benches/model/records.tcl
	tclsh benches/model/records.tcl diff doc/model_records.md build/model $(DIFF_PARAMS) $(DIFF_FRAMES) $(DIFF_SWEEP_FRAMES)

# Work out the frame energy and the average power against frame rate from the noise record
# A figure not given on the command line is marked as a placeholder in the record.
# The active current is the fullscale bench's 0.315 mW at tt over 1.2 V.
ACTIVE_UA ?= 262.5
VDD_V ?= 1.2
REFERENCE_UA ?= 20
POWER_PLACEHOLDERS :=
ifeq ($(origin IDLE_UA),undefined)
IDLE_UA := 0.05
POWER_PLACEHOLDERS += idle
endif
ifeq ($(origin WAKE_US),undefined)
WAKE_US := 2.5
POWER_PLACEHOLDERS += wake
endif
model-power: build/model/noise.txt
	tclsh benches/model/power.tcl build/model/noise.txt doc/model_records.md build/model/power_points.txt \
	    -active_ua $(ACTIVE_UA) -idle_ua $(IDLE_UA) -wake_us $(WAKE_US) -vdd $(VDD_V) -reference_ua $(REFERENCE_UA) \
	    -placeholders "$(strip $(POWER_PLACEHOLDERS))"
	tclsh benches/model/power_plot.tcl build/model/power_points.txt doc/power_vs_rate.png \
	    "$$(printf 'Average power against frame rate, model, 16 pF frame\ncommit %s, idle %s uA, wake-up %s us%s, reference switched solid, left on dashed' \
	    "$$(git rev-parse --short HEAD)" $(IDLE_UA) $(WAKE_US) "$(if $(strip $(POWER_PLACEHOLDERS)), (placeholders: $(strip $(POWER_PLACEHOLDERS))),)")"

clean:
	rm -rf build spec
