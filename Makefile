SHELL := /bin/bash
CORNER ?= tt_025C_1v80
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TCL_TESTS := $(wildcard tests/*_test.tcl)

.PHONY: all loop loop-full test unit-test signoff pending plots clean

all: loop

include $(sort $(wildcard mk/*.mk))

# typical closed loop on transistors, figures printed
loop: logic-build
	signoff sim signoff/zebel.toml loop --corner $(CORNER)

# the whole transistor closed loop from the preset, outside signoff; about an hour a corner
loop-full: logic-build
	mkdir -p build && set -o pipefail && SIGNOFF_CORNER=$(CORNER) tclsh benches/zebel_bench.tcl loop-full 2>&1 | tee build/loop-full-$(CORNER).log

test: unit-test logic-test signoff

unit-test:
	@status=0; for test in $(TCL_TESTS); do tclsh $$test || status=1; done; exit $$status

# six runs at a time: the command benches start two or three ngspice processes each, about 1.5 GB
# apiece, and eight runs at once ran the 24 GB machine out of memory; their processes share one core
# slot each (benches/lib/spice.tcl), so no more of them run than there are cores
signoff: logic-build pending
	@status=0; for config in $(CONFIGS); do signoff run -j 6 $$config || status=1; done; exit $$status

pending:
	@echo "open items (signoff/pending):"; sed 's/^/  /' signoff/pending

LOOP_RUN ?= build/signoff/zebel.sim.loop/spec/loop/$(CORNER)

plots:
	python3 doc/plots/lock_transient.py $(LOOP_RUN) doc/plots/lock_transient.png \
	    "closed loop on transistors, logic in Verilator, $(CORNER) (schematic)"

clean:
	rm -rf build
