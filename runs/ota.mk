OTA_JOBS ?= 2
OTA_UNITS ?= 5,6,7,9

.PHONY: ota-study

build/runs/cmfb_ota_units.spice: build/netlist/cmfb_ota.spice
	@mkdir -p $(@D)
	sed 's/MF=9 m=9$$/MF={units} m={units}/' $< > $@
	grep -q 'm={units}' $@

# the tail range beside the tail device's Vds - Vdsat, and the open-loop
# unity-gain frequency and closed-loop phase margin against the number of
# compensation units, on the OTA's schematic at every corner and both
# temperature ends
ota-study: build build/runs/cmfb_ota_units.spice
	for corner in typical slow fast; do \
		signoff sim runs/ota.toml ota_tail --corner $$corner --at temp=-40,85 -j $(OTA_JOBS) \
			--out build/signoff/ota_tail_$$corner || exit 1; \
		signoff sim runs/ota.toml ota_units ota_loop --corner $$corner --at temp=-40,85 \
			--at units=$(OTA_UNITS) -j $(OTA_JOBS) --out build/signoff/ota_units_$$corner || exit 1; \
	done
