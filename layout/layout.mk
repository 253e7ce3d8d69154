MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout plot

layout: build/layout/mixer_core.gds

build/layout/mixer_core.gds: layout/mixer_core.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mixer_core.tcl < /dev/null > build/layout/magic.log 2>&1
	! grep -q '^Error' build/layout/magic.log
	test -s $@

plot: doc/mixer_core.png

doc/mixer_core.png: build/layout/mixer_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# resistive extraction of the core in the gain case at typical, beside the
# capacitance-only one, with the CMFB gate and the fold and IF nodes averaged
# over the window; outside CI
RC_DIR := build/layout_rc

.PHONY: layout-rc

layout-rc: build/layout/mixer_core.gds
	@mkdir -p $(RC_DIR)
	sed -e '/^meas tran supply_a/a meas tran vcmfb_v avg v(xdut.vcmfb) from=500n to=1u\nmeas tran fp_v avg v(xdut.fp) from=500n to=1u\nmeas tran fn_v avg v(xdut.fn) from=500n to=1u\nmeas tran ifp_v avg v(ifp) from=500n to=1u\nmeas tran ifn_v avg v(ifn) from=500n to=1u\necho "vcmfb_v = $$&vcmfb_v"\necho "fp_v = $$&fp_v"\necho "fn_v = $$&fn_v"\necho "ifp_v = $$&ifp_v"\necho "ifn_v = $$&ifn_v"' \
		-e 's/^save v(rfp) v(rfn)/save v(xdut.vcmfb) v(xdut.fp) v(xdut.fn) v(rfp) v(rfn)/' \
		benches/core_gain.sp > $(RC_DIR)/core_gain_fold.sp
	for parasitics in c rc; do \
		sed -e 's|^deck = "benches/core_gain.sp"|deck = "$(RC_DIR)/core_gain_fold.sp"|' \
			-e "s|^schematic = \"build/netlist/{cell}.spice\"|&\nparasitics = \"$$parasitics\"|" \
			signoff/mixer_core.toml > $(RC_DIR)/mixer_core_$$parasitics.toml; \
		signoff sim $(RC_DIR)/mixer_core_$$parasitics.toml core_gain --corner typical \
			| tee $(RC_DIR)/core_gain_$$parasitics.log; \
	done
