# Limscan build and checks

SIGNOFF_CONFIG := signoff/limscan.toml
CORNER ?= typical

IVERILOG ?= iverilog
TCLSH ?= tclsh

.PHONY: all rtl scan sim test unit signoff clean

all: scan

# ctrl for ngspice co-simulation: three sites, a 2.8 us fast settle in which the column blocks come up
# from the operating point, and no settle wait, because the decks start with the gates at vref
rtl: build/ctrl_sim.vvp build/ctrl_trim.vvp

build/ctrl_sim.vvp: rtl/ctrl.sv Makefile
	mkdir -p build
	$(IVERILOG) -g2012 -Pctrl.PIXELS=3 -Pctrl.FAST_CYCLES=112 -Pctrl.SETTLE_CYCLES=0 -o $@ $<

# The trim bench starts its gates at the injection equilibrium, which a fast settle would disturb.
# Its gate offsets hold from the first slot on, so it reads them in frame 0 and calibrates at once.
build/ctrl_trim.vvp: rtl/ctrl.sv Makefile
	mkdir -p build
	$(IVERILOG) -g2012 -Pctrl.PIXELS=3 -Pctrl.FAST_CYCLES=0 -Pctrl.SETTLE_CYCLES=0 -o $@ $<

scan: rtl
	signoff sim $(SIGNOFF_CONFIG) scan --corner $(CORNER)

# one bench at one corner while designing: make sim BENCH=cutoff CORNER=slow_cold
sim: rtl
	signoff sim $(SIGNOFF_CONFIG) $(BENCH) --corner $(CORNER)

unit: rtl
	$(TCLSH) tests/run.tcl

# every configuration in signoff/, whole
signoff: rtl
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || status=1; \
	done; exit $$status

test: rtl
	status=0; $(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; exit $$status

clean:
	rm -rf build
