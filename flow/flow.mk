.PHONY: flow

flow:
	tclsh flow/logic_flow.tcl
