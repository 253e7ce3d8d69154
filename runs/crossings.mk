CROSSINGS := slow_cold fast_hot_low slow_passives_low fast_passives_high
CROSSING_BENCHES := gain margins s11 cmfb startup dac_step cal bias_points
CROSSING_LOGS := $(foreach crossing,$(CROSSINGS),$(CROSSING_BENCHES:%=build/crossings/$(crossing)/%.log))
SIM_INPUTS := $(NETLISTS) build/cosim/sar_cal_cosim.so $(wildcard benches/* measure/*) runs/crossings.sp
MARGIN_LOGS := $(foreach run,typical typical_ends slow fast,build/margins/$(run).log)
comma := ,

.PHONY: crossings crossing-runs margins

# two ngspice runs at a time, one corner and one bench per signoff sim
crossings: build
	$(MAKE) -j2 crossing-runs
	@cat $(CROSSINGS:%=build/crossings/%/figures.txt)

crossing-runs: $(CROSSINGS:%=build/crossings/%/figures.txt)

build/crossings/%/figures.txt: $(CROSSING_BENCHES:%=build/crossings/\%/%.log)
	grep -h -E '^[a-z_0-9]+ $*: ' $^ > $@

# the folder name carries the crossing, so two crossings never share a run folder
$(CROSSING_LOGS): build/crossings/%.log: runs/crossings.toml $(SIM_INPUTS)
	@mkdir -p $(@D)
	signoff sim runs/crossings.toml $(notdir $*) --schematic --corner $(patsubst %/,%,$(dir $*)) \
		-D crossing=$(patsubst %/,%,$(dir $*)) > $@.part 2>&1 || { cat $@.part; exit 1; }
	mv $@.part $@

# the core's device margins, each corner at its own temperature and at both ends
margins: build
	@mkdir -p build/margins
	$(call margin_run,typical,typical)
	$(call margin_run,typical_ends,typical --at temp=-40$(comma)85)
	$(call margin_run,slow,slow --at temp=-40$(comma)85)
	$(call margin_run,fast,fast --at temp=-40$(comma)85)
	@grep -h -E '^margins ' $(MARGIN_LOGS) | tee build/margins/figures.txt

margin_run = signoff sim $(CONFIG) margins --schematic --corner $(2) > build/margins/$(1).log 2>&1 \
	|| { cat build/margins/$(1).log; exit 1; }
