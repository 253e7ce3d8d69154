LO_START_JOBS ?= 2

.PHONY: lo-start

lo-start: build
	signoff run runs/lo_start.toml -j $(LO_START_JOBS)
