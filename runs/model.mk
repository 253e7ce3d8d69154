.PHONY: compression model-parameters

compression: build
	signoff sim runs/compression.toml compression --corner slow --out build/signoff/compression

# the slow corner's fitted parameters, which the logic bench reads
model-parameters: build
	signoff sim signoff/cismix.toml model --corner slow --out build/signoff/model_slow
	sed '1s|$$| (make model-parameters)|' build/signoff/model_slow/spec/model/slow/model_parameters.svh > model/parameters/slow.svh
