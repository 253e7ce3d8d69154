MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

# every drawn block: one Magic script layout/BLOCK.tcl, which sources the
# shared drawing procedures of layout/draw.tcl
DRAWN := mixer_core bias trim_dac cmfb_ota strongarm
DRAWN_PLOTS := $(DRAWN:%=doc/%.png)

.PHONY: layout plot

layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/layout/%_merged.spice)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	! grep -q '^Error' build/layout/$*.log
	test -s $@

# the benches simulate this netlist through the extracted key, so each set of
# fingers on the same terminals runs as one device with nf (the core as 17
# devices instead of 242 single fingers)
build/layout/%_merged.spice: build/layout/%.gds build/netlist/%.spice \
		layout/extract.tcl layout/merge_fingers.tcl
	@rm -rf build/layout/extract/$* && mkdir -p build/layout/extract/$*
	cd build/layout/extract/$* && BLOCK=$* magic -dnull -noconsole -rcfile $(MAGICRC) \
		../../../../layout/extract.tcl < /dev/null > magic.log 2>&1
	! grep -q '^Error' build/layout/extract/$*/magic.log
	tclsh layout/merge_fingers.tcl build/layout/extract/$*/$*_flat.spice build/netlist/$*.spice \
		$* $@

plot: $(DRAWN_PLOTS)

doc/%.png: build/layout/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# resistive extraction of the core beside the capacitance-only one: the gain
# case at its operating point (typical, LO and RF at rest), with the supply
# current, the CMFB gate and the fold and IF nodes. The gain transient on the
# resistive netlist does not finish within the bench's 30 minutes. Outside CI.
RC_DIR := build/layout_rc
RC_FIGURES := supply_ma:-1000*i(vdd) vcmfb_v:v(xdut.vcmfb) fp_v:v(xdut.fp) fn_v:v(xdut.fn) ifp_v:v(ifp) ifn_v:v(ifn)

.PHONY: layout-rc

layout-rc: build/layout/mixer_core.gds
	@mkdir -p $(RC_DIR)
	sed '/^\.control/,$$d' benches/core_gain.sp > $(RC_DIR)/core_gain_op.sp
	printf '%s\n' .control 'set num_threads=1' op \
		$(foreach figure,$(RC_FIGURES),'let $(firstword $(subst :, ,$(figure))) = $(lastword $(subst :, ,$(figure)))' \
		'echo "$(firstword $(subst :, ,$(figure))) = $$&$(firstword $(subst :, ,$(figure)))"') \
		.endc .end >> $(RC_DIR)/core_gain_op.sp
	for parasitics in c rc; do \
		sed -e 's|^deck = "benches/core_gain.sp"|deck = "$(RC_DIR)/core_gain_op.sp"|' \
			-e '/^post = "tclsh measure\/gain_post.tcl"/d' \
			-e "s|^schematic = \"build/netlist/{cell}.spice\"|&\nparasitics = \"$$parasitics\"|" \
			signoff/mixer_core.toml > $(RC_DIR)/mixer_core_$$parasitics.toml; \
		signoff sim -j 1 $(RC_DIR)/mixer_core_$$parasitics.toml core_gain --corner typical \
			| tee $(RC_DIR)/core_gain_$$parasitics.log; \
	done
