# ctrl through the kit's stock OpenROAD flow, in build/flow (about 21 minutes and 21 CPU-minutes on one thread)
.PHONY: flow

flow:
	env -u SIGNOFF_DIR $(TCLSH) bench/flow.tcl
