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
