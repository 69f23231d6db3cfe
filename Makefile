# Limscan build and checks

SIGNOFF_CONFIG := signoff/limscan.toml
CORNER ?= typical

IVERILOG ?= iverilog
TCLSH ?= tclsh

.PHONY: all rtl layout site_cutoff site_extract site_cutoff_runs scan sim test unit signoff range clean

all: scan

# ctrl for ngspice co-simulation: three sites, and neither fast settle nor settle wait, because the
# decks find their operating point in the reset state with every gate at vref. The trim bench starts
# its gates at the injection equilibrium, which a fast settle would disturb, and reads the offsets
# before trim in frame 0.
# scan_lp runs two sites behind the same ports, since its low-power frames are four times as long.
rtl: build/ctrl_sim.vvp build/ctrl_two.vvp

build/ctrl_sim.vvp: rtl/ctrl.sv Makefile
	mkdir -p build
	$(IVERILOG) -g2012 -Pctrl.PIXELS=3 -Pctrl.FAST_CYCLES=0 -Pctrl.SETTLE_CYCLES=0 -o $@ $<

build/ctrl_two.vvp: rtl/ctrl.sv bench/lib/ctrl_two.sv Makefile
	mkdir -p build
	$(IVERILOG) -g2012 -s ctrl_two -o $@ rtl/ctrl.sv bench/lib/ctrl_two.sv

scan: rtl
	signoff sim $(SIGNOFF_CONFIG) scan --corner $(CORNER)

# one bench at one corner while designing: make sim BENCH=cutoff CORNER=slow_cold
sim: rtl
	signoff sim $(SIGNOFF_CONFIG) $(BENCH) --corner $(CORNER)

# Differential range of the chain from the first-stage outputs to the pins, both modes, at the
# corners that bound its headroom: the top of the output swing at slow_cold and slow_hot, the
# follower tracking at fast_hot. It runs outside the sign-off and fails below +-45 mV.
# The same corners then sweep the front end's gate offset, path A alone and split over both paths,
# and fail on any side that reaches less than 300 mV of out_a - out_b. doc/range_first_plot.py draws
# the transfers of those runs at slow_cold and fast_hot.
PDK_ROOT ?= /opt/pdk
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
OSDI := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
# corner settings and an ngspice start-up file for the make targets that run decks outside the
# sign-off: $(call corner_dir,FOLDER) sets mos, rc, vdd and temp for $$corner and makes FOLDER/$$corner
define corner_dir
case $$corner in \
	        typical) mos=tt; rc=typ; vdd=1.2; temp=27;; \
	        slow_cold) mos=ss; rc=wcs; vdd=1.08; temp=0;; \
	        slow_hot) mos=ss; rc=wcs; vdd=1.08; temp=70;; \
	        fast_hot) mos=ff; rc=bcs; vdd=1.32; temp=70;; \
	    esac; \
	    dir=$(1)/$$corner; mkdir -p $$dir; \
	    printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' \
	        'osdi $(OSDI)/psp103.osdi' 'osdi $(OSDI)/r3_cmc.osdi' > $$dir/.spiceinit
endef

RANGE_MIN_MV := 45
REACH_MIN_MV := 300

range:
	status=0; for corner in slow_cold slow_hot fast_hot; do \
	    $(call corner_dir,build/range); \
	    { echo "* range_chain at $$corner"; \
	      echo ".lib $(MODELS)/cornerMOSlv.lib mos_$$mos"; \
	      echo ".lib $(MODELS)/cornerRES.lib res_$$rc"; \
	      echo ".lib $(MODELS)/cornerCAP.lib cap_$$rc"; \
	      echo ".option method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 rshunt=1e12"; \
	      echo ".temp $$temp"; echo ".param vdd=$$vdd"; \
	      sed -e 's#\.\./spice/#$(CURDIR)/spice/#' \
	          -e '1d' bench/range_chain.sp; } > $$dir/run.sp; \
	    (cd $$dir && ngspice -b run.sp > run.log 2>&1) || status=1; \
	    for mode in full low; do \
	        mv=$$(sed -n "s/^range_$${mode}_mv = //p" $$dir/run.log); \
	        gain=$$(sed -n "s/^gain_$${mode} = //p" $$dir/run.log); \
	        up=$$(sed -n "s/^range_$${mode}_up_mv = //p" $$dir/run.log); \
	        down=$$(sed -n "s/^range_$${mode}_down_mv = //p" $$dir/run.log); \
	        if grep -q 'Transient op started' $$dir/run.log || [ -z "$$mv" ]; then \
	            echo "range $$corner $$mode: no figure, see $$dir/run.log"; status=1; \
	        else \
	            echo "range $$corner $$mode: +-$$mv mV (+$$up, -$$down) at gain $$gain"; \
	            [ "$$mv" -ge $(RANGE_MIN_MV) ] || status=1; \
	        fi; \
	    done; \
	    dir=build/range_first/$$corner; mkdir -p $$dir; cp build/range/$$corner/.spiceinit $$dir; \
	    { echo "* range_first at $$corner"; \
	      echo ".lib $(MODELS)/cornerMOSlv.lib mos_$$mos"; \
	      echo ".lib $(MODELS)/cornerRES.lib res_$$rc"; \
	      echo ".lib $(MODELS)/cornerCAP.lib cap_$$rc"; \
	      echo ".include $(CELLS)"; \
	      echo ".option method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 rshunt=1e12"; \
	      echo ".temp $$temp"; echo ".param vdd=$$vdd vddd=$$vdd"; \
	      sed -e 's#\.\./spice/#$(CURDIR)/spice/#' \
	          -e 's#^\.include \([a-z][a-z]*/\)#.include $(CURDIR)/bench/\1#' \
	          -e '1d' bench/range_first.sp; } > $$dir/run.sp; \
	    (cd $$dir && ngspice -b run.sp > run.log 2>&1) || status=1; \
	    if grep -q 'Transient op started' $$dir/run.log || grep -qi '^error' $$dir/run.log; then \
	        echo "range_first $$corner: failed, see $$dir/run.log"; status=1; \
	    fi; \
	    for sweep in a split; do \
	        up=$$(sed -n "s/^reach_$${sweep}_up_mv = //p" $$dir/run.log); \
	        down=$$(sed -n "s/^reach_$${sweep}_down_mv = //p" $$dir/run.log); \
	        slope=$$(sed -n "s/^slope_$${sweep} = //p" $$dir/run.log); \
	        bounds=$$(sed -n "s/^reach_$${sweep}_\(up\|down\)_open = 1/ \1/p" $$dir/run.log | tr -d '\n'); \
	        if [ -z "$$up" ] || [ -z "$$down" ] || [ -z "$$slope" ]; then \
	            echo "range_first $$corner $$sweep: no figure, see $$dir/run.log"; status=1; \
	        else \
	            echo "range_first $$corner $$sweep: +$$up mV, -$$down mV, slope $$slope$${bounds:+, sweep end reached:$$bounds}"; \
	            awk -v up=$$up -v down=$$down 'BEGIN { exit !(up >= $(REACH_MIN_MV) && down >= $(REACH_MIN_MV)) }' \
	                || status=1; \
	        fi; \
	    done; \
	done; exit $$status

# drawn blocks, each from its KLayout script on the kit's PCells
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/*.py))

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -n sg13g2 -r $< -rd output=$@

# The site's cutoffs on its extracted netlist at the four corners, with the second terminal of every
# shorted dummy given the junction that the model computes, as in the schematic. Magic's ext2spice
# gives that terminal its net's whole Metal1 area and perimeter as diffusion, 3.6 fF to 4.1 fF too much
# on the node that sets the low cutoff. The site's own deck and the far end of the phase lines
# (cutoff_far) both run, and each fails outside 255 Hz to 345 Hz. The site's deck also prints the gate
# offsets that the pumped charge sets on both paths.
SITE_FC_MIN := 255
SITE_FC_MAX := 345
CHANNEL_OPTIONS := .option method=gear reltol=1e-3 chgtol=1e-13 abstol=1e-10 vntol=1e-5 rshunt=1e12

site_cutoff: site_extract site_cutoff_runs

site_extract: layout
	signoff extract signoff/site.toml site

site_cutoff_runs:
	status=0; for corner in typical slow_cold slow_hot fast_hot; do \
	    $(call corner_dir,build/site_cutoff); \
	    awk '/^X/ && $$2 == $$4 { sub(/ as=[^ ]* ps=[^ ]*/, " as=0 ps=0") } { print }' \
	        build/extracted/site.spice > $$dir/site.spice; \
	    for deck in site/cutoff cutoff_far; do \
	        name=$$(basename $$deck); \
	        { echo "* $$deck at $$corner"; \
	          echo ".lib $(MODELS)/cornerMOSlv.lib mos_$$mos"; \
	          echo ".lib $(MODELS)/cornerRES.lib res_$$rc"; \
	          echo ".lib $(MODELS)/cornerCAP.lib cap_$$rc"; \
	          echo ".include $(CELLS)"; \
	          echo ".include site.spice"; \
	          if [ $$name = cutoff_far ]; then \
	              echo ".include $(CURDIR)/spice/bias.spice"; \
	              echo ".include $(CURDIR)/spice/pixref.spice"; \
	              echo "$(CHANNEL_OPTIONS)"; \
	          fi; \
	          echo ".temp $$temp"; echo ".param vdd=$$vdd vddd=$$vdd"; \
	          sed -e '1d' -e 's#^\.include \(\.\./\)*include/#.include $(CURDIR)/bench/include/#' \
	              bench/$$deck.sp; } > $$dir/$$name.sp; \
	        (cd $$dir && ngspice -b $$name.sp > $$name.log 2>&1) || status=1; \
	        log=$$dir/$$name.log; \
	        low=$$(sed -n 's/^fc_low_hz *= *\([^ ]*\).*/\1/p' $$log); \
	        high=$$(sed -n 's/^fc_high_hz *= *\([^ ]*\).*/\1/p' $$log); \
	        offset_a=$$(sed -n 's/^offset_a_mv *= *\([^ ]*\).*/\1/p' $$log); \
	        offset_b=$$(sed -n 's/^offset_b_mv *= *\([^ ]*\).*/\1/p' $$log); \
	        if grep -q 'Transient op started' $$log || grep -qi '^error' $$log || [ -z "$$low" ]; then \
	            echo "site_cutoff $$corner $$name: no figure, see $$log"; status=1; \
	        else \
	            echo "site_cutoff $$corner $$name: fc_low_hz $$low, fc_high_hz $$high, offset_a_mv $$offset_a, offset_b_mv $$offset_b"; \
	            awk -v fc=$$low 'BEGIN { exit !(fc >= $(SITE_FC_MIN) && fc <= $(SITE_FC_MAX)) }' || status=1; \
	        fi; \
	    done; \
	done; \
	if [ $$status -eq 0 ]; then echo "site_cutoff PASS"; else echo "site_cutoff FAIL"; fi; exit $$status

unit: rtl
	$(TCLSH) tests/run.tcl

# every configuration in signoff/, whole, side by side: the drawn blocks' runs take the cores that
# the channel's longest benches leave idle
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl layout
	status=0; pids=""; for config in $(CONFIGS); do \
	    signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; exit $$status

# The drawn site's cutoff stand-in runs beside the sign-off, on a core that the sign-off leaves idle
# at its start; its extraction comes first, so that it does not meet the site's own sign-off.
test: rtl layout
	status=0; $(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory site_extract || status=1; \
	$(MAKE) --no-print-directory site_cutoff_runs > build/site_cutoff.log 2>&1 & cutoff=$$!; \
	$(MAKE) --no-print-directory signoff || status=1; \
	wait $$cutoff || status=1; cat build/site_cutoff.log; exit $$status

clean:
	rm -rf build

# the model, the logic bench and the flow script
include $(wildcard mk/*.mk)
