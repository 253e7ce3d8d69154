COMPARATOR_JOBS ?= 2

.PHONY: comparator-offset

comparator-offset: build
	signoff run runs/comparator.toml -j $(COMPARATOR_JOBS)
