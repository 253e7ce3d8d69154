.PHONY: logic

logic:
	tclsh rtl/logic.tcl logic
	tclsh rtl/logic.tcl logic_reset
