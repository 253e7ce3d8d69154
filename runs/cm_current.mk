CM_CURRENT_JOBS ?= 2

.PHONY: cm-current

# 200 draws at each corner, about 2 s a draw, on the schematic core whose
# device currents the deck reads
cm-current: build
	for corner in typical slow fast; do \
		signoff sim runs/cm_current.toml cm_current --schematic --corner $$corner -j $(CM_CURRENT_JOBS) \
			--out build/signoff/cm_current_$$corner || exit 1; \
	done
	signoff sim runs/cm_current.toml cm_current_running --schematic --corner slow -j $(CM_CURRENT_JOBS) \
		--out build/signoff/cm_current_running
