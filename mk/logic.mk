# ctrl's logic bench and reset test in Icarus, outside the sign-off
.PHONY: logic
logic:
	mkdir -p build/logic
	SIGNOFF_DIR=build/logic $(TCLSH) bench/logic.tcl
