# novalna

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TRIM_LOG := build/signoff/novalna.sim.trim/spec/trim/typ/command.log
PYTHON := $(or $(PYTHON_EXE),python3)
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all test check layout layout-rules loop signoff wiring trim characterize plots crossings linearity linearity-model clean

all: test

# Measurement tests, the drawn core and its own rule check, then the sign-off
# of every configuration and the extracted wiring against its budgets
test: check layout layout-rules signoff wiring

check:
	tclsh tests/all.tcl

# Core and bank GDS from the kit's generators
layout:
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/novalna_core.tcl

# LU.b and the wide-metal spacing rules, measured by the project's own script
layout-rules:
	$(PYTHON) measure/layout_rules.py build/layout/novalna_core.gds novalna_core

# Tank loop inductance from the path that the layout script drew
loop:
	tclsh measure/loop.tcl build/layout/novalna_core.loop

# Wiring of the budgeted nets, from the core's sign-off extraction, and the loop
wiring: loop
	tclsh measure/wiring.tcl build/signoff/novalna_core/netlists/novalna_core.spice

# Run the configurations side by side, then print each one's log in turn
signoff:
	@mkdir -p build
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; \
		signoff run $$config > build/$$name.signoff.log 2>&1 & \
		echo $$! > build/$$name.signoff.pid; \
	done; \
	status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		wait $$(cat build/$$name.signoff.pid) || status=1; \
		echo "signoff run $$config:"; \
		cat build/$$name.signoff.log; \
	done; \
	exit $$status

# Production trim on the typical schematic, rewriting the nominal band table
trim:
	TRIM_TABLE=$(CURDIR)/benches/nominal_table.tcl signoff sim signoff/novalna.toml trim --corner typ --samples 0 --schematic
	@grep -v '^$$' $(TRIM_LOG)

# Device, bias and bank benches at typ
characterize:
	signoff sim signoff/novalna.toml npn_char --corner typ
	signoff sim signoff/novalna.toml bias --corner typ
	signoff sim signoff/lna_bank.toml bank --corner typ

# Shortest benches at the crossings of the ranges, and the trim bench at the
# diagonals of the supply-temperature box at each process, at the crossing
# where band 0 takes the most bank units and at fast transistors against slow
# passives at 1.26 V and -40 C, with mismatch samples at the cold diagonal of
# the slow process and at those two crossings, outside CI
CROSSING_CONFIG := crossings/novalna_crossings.toml
CROSSING_CORNERS := fast_hot_low ff_wcs_cold ff_wcs_hot ss_bcs_cold ss_bcs_hot
CROSSING_BENCHES := bias mode mode_tran tran stability
DIAGONAL_CORNERS := tt_cold_high tt_hot_low ss_cold_high slow_hot fast_cold fast_hot_low
TRIM_CORNERS := $(DIAGONAL_CORNERS) ss_bcs_hbt_wcs_hot_low ff_wcs_hbt_bcs_cold_high

crossings:
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSING_CORNERS); do \
		for bench in $(CROSSING_BENCHES); do \
			echo "signoff sim $(CROSSING_CONFIG) $$bench --corner $$corner"; \
			signoff sim $(CROSSING_CONFIG) $$bench --corner $$corner > build/crossings/$$bench.$$corner.log 2>&1 || status=1; \
			cat build/crossings/$$bench.$$corner.log; \
		done; \
		signoff sim crossings/lna_bank_crossings.toml bank --corner $$corner > build/crossings/bank.$$corner.log 2>&1 || status=1; \
		cat build/crossings/bank.$$corner.log; \
	done; \
	for corner in $(TRIM_CORNERS); do \
		case $$corner in ss_cold_high|ff_wcs_hbt_bcs_cold_high) samples=32 ;; ss_bcs_hbt_wcs_hot_low) samples=8 ;; *) samples=0 ;; esac; \
		echo "signoff sim $(CROSSING_CONFIG) trim --corner $$corner --samples $$samples"; \
		signoff sim $(CROSSING_CONFIG) trim --corner $$corner --samples $$samples > build/crossings/trim.$$corner.log 2>&1 || status=1; \
		cat build/signoff/crossings.sim.trim/spec/trim/$$corner/command.log >> build/crossings/trim.$$corner.log || status=1; \
		cat build/crossings/trim.$$corner.log; \
	done; \
	exit $$status

# Datasheet plots of the extracted core at typ with the codes that its trim
# chose, of the model bench's results at every corner from the last make
# signoff, and of the drawn core
plots:
	signoff sim signoff/novalna.toml trim --corner typ --samples 0
	tclsh doc/plots/make_plots.tcl
	$(PYTHON) doc/plots/layout_png.py build/layout/novalna_core.gds doc/plots/layout.png

# Two-tone and compression record on the extracted core at slow_cold, outside
# CI, with the bench's own log kept as build/linearity.slow_cold.log
linearity:
	@mkdir -p build
	@status=0; signoff sim signoff/novalna.toml linearity --corner slow_cold --samples 0 || status=$$?; \
		log=build/signoff/novalna.sim.linearity/spec/linearity/slow_cold/command.log; \
		if [ -f $$log ]; then cp $$log build/linearity.slow_cold.log; cat build/linearity.slow_cold.log; fi; \
		exit $$status

# IIP3 of the model at every code and corner, from the last make signoff
linearity-model:
	tclsh model/iip3_codes.tcl

clean:
	rm -rf build
