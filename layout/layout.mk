MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout plot

layout: build/layout/mixer_core.gds build/layout/mixer_core_merged.spice

build/layout/mixer_core.gds: layout/mixer_core.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mixer_core.tcl < /dev/null > build/layout/magic.log 2>&1
	! grep -q '^Error' build/layout/magic.log
	test -s $@

# the benches simulate this netlist through the extracted key, so the core
# runs as 17 devices with nf instead of 242 single fingers
build/layout/mixer_core_merged.spice: build/layout/mixer_core.gds build/netlist/mixer_core.spice \
		layout/extract.tcl layout/merge_fingers.tcl
	@rm -rf build/layout/extract && mkdir -p build/layout/extract
	cd build/layout/extract && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/extract.tcl \
		< /dev/null > magic.log 2>&1
	! grep -q '^Error' build/layout/extract/magic.log
	tclsh layout/merge_fingers.tcl build/layout/extract/mixer_core_flat.spice build/netlist/mixer_core.spice \
		mixer_core $@

plot: doc/mixer_core.png

doc/mixer_core.png: build/layout/mixer_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@
