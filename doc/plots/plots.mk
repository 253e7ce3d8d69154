PLOT_INPUTS := $(NETLISTS) build/cosim/sar_cal_cosim.so build/layout/mixer_core.gds \
	$(wildcard benches/* measure/* model/*.tcl model/*.sv model/benches/*) runs/gain_curve.toml runs/gain_curve.tcl
PLOT_RUNS := build/plots/gain.log build/plots/cal.log build/plots/gain_curve.log
PLOT_IMAGES := doc/gain_curve.png doc/if_spectrum.png doc/calibration.png

# run folders that the plot scripts read
GAIN_RUN := build/signoff/ds_gain/spec/gain/typical_temp_27.0
CAL_RUN := build/signoff/ds_cal/spec/cal/typical_sample_2
CURVE_RUN := build/signoff/ds_curve/spec/gain_curve/typical

.PHONY: plots plot-runs

# two ngspice runs at a time
plots: build
	$(MAKE) -j2 plot-runs
	$(MAKE) $(PLOT_IMAGES)

plot-runs: $(PLOT_RUNS)

plot_run = @mkdir -p $(@D); signoff sim $(1) -j 1 > $@.part 2>&1 || { cat $@.part; exit 1; }; mv $@.part $@

build/plots/gain.log: $(PLOT_INPUTS)
	$(call plot_run,$(CONFIG) gain --corner typical --at temp=27 --out build/signoff/ds_gain)

# --samples takes two or more, and the second sample is plotted
build/plots/cal.log: $(PLOT_INPUTS)
	$(call plot_run,$(CONFIG) cal --corner typical --samples 2 --out build/signoff/ds_cal)

build/plots/gain_curve.log: $(PLOT_INPUTS)
	$(call plot_run,runs/gain_curve.toml gain_curve --corner typical --out build/signoff/ds_curve)

doc/if_spectrum.png: doc/plots/if_spectrum.tcl doc/plots/plot.tcl build/plots/gain.log
	tclsh $< $(GAIN_RUN) $@

doc/calibration.png: doc/plots/calibration.tcl doc/plots/plot.tcl build/plots/cal.log
	tclsh $< $(CAL_RUN) $@

doc/gain_curve.png: doc/plots/gain_curve.tcl doc/plots/plot.tcl build/plots/gain_curve.log
	tclsh $< $(CURVE_RUN) $@
