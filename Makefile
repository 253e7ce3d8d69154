CELLS := rf_gm lo_quad fold_out cmfb_ota trim_dac strongarm bias
CORE_LEAVES := rf_gm lo_quad fold_out
BENCHES := gain s11 cal cmfb startup dac_step noise model logic logic_reset logic_flow
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/mixer_core.spice
CONFIG := signoff/cismix.toml

.PHONY: all build netlists cosim typical check test signoff clean

all: typical

build: netlists cosim layout

netlists: $(NETLISTS)

# xschem comments out the top .subckt line without lvs_netlist, and lvs_netlist
# drops ad, as, pd and ps, so the line is restored here
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -n -s -q -x -o $(@D) $<
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	grep -q '^\.subckt $* ' $@

build/netlist/mixer_core.spice: spice/mixer_core.spice $(CORE_LEAVES:%=build/netlist/%.spice)
	cat $^ > $@

include rtl/cosim.mk
include rtl/logic.mk
include layout/layout.mk
include runs/crossings.mk
include runs/comparator.mk
include runs/lo_start.mk
include runs/cm_current.mk
include runs/model.mk
include runs/noise.mk
include runs/ota.mk
include flow/flow.mk
include doc/plots/plots.mk

cosim: build/cosim/sar_cal_cosim.so

typical: build
	signoff sim $(CONFIG) $(BENCHES) --corner typical

check: build
	tclsh tests/all.tcl

# the configurations run side by side, each into its own log, which is
# printed whole once both have ended
signoff: build
	@mkdir -p build/logs
	@pids=""; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; \
		signoff run $$config > build/logs/signoff-$$name.log 2>&1 & \
		pids="$$pids $$!:$$name"; \
	done; \
	status=0; \
	for entry in $$pids; do \
		if ! wait $${entry%%:*}; then status=1; fi; \
		echo "== signoff run signoff/$${entry#*:}.toml"; \
		cat build/logs/signoff-$${entry#*:}.log; \
	done; \
	echo "pending rows:"; \
	cat signoff/pending; \
	exit $$status

test: check signoff

clean:
	rm -rf build
