# novalna

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TRIM_LOG := build/signoff/novalna.sim.trim/spec/trim/typ/command.log

.PHONY: all test check signoff trim characterize plots clean

all: test

# Measurement tests, then the sign-off of every configuration
test: check signoff

check:
	tclsh tests/all.tcl

signoff:
	@set -e; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config; \
	done

# Production trim on the typical schematic, rewriting the nominal band table
trim:
	TRIM_TABLE=$(CURDIR)/trim/nominal_table.tcl signoff sim signoff/novalna.toml trim --corner typ --samples 0
	@grep -v '^$$' $(TRIM_LOG)

# Device, bias and bank benches at typ
characterize:
	signoff sim signoff/novalna.toml npn_char --corner typ
	signoff sim signoff/novalna.toml bias --corner typ
	signoff sim signoff/novalna.toml bank --corner typ

# Datasheet plots from the typical schematic
plots:
	tclsh doc/plots/make_plots.tcl

clean:
	rm -rf build
