.PHONY: noise-check

# one seeded transient of about 12 CPU minutes, recorded in doc/noise.rst
noise-check: build
	signoff sim runs/noise_check.toml noise_check --corner typical --out build/signoff/noise_check
