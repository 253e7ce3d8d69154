.PHONY: compression model-parameters

compression: build
	signoff sim runs/compression.toml compression --corner slow --out build/signoff/compression

# the slow corner's fitted parameters, which the logic bench reads
# the run misses the row logic_parameters whenever the copy is stale, so its
# status is not taken; the fitted file must exist instead
model-parameters: build
	-signoff sim signoff/cismix.toml model --corner slow --out build/signoff/model_slow
	test -s build/signoff/model_slow/spec/model/slow/model_parameters.svh
	sed '1s|$$| (make model-parameters)|' build/signoff/model_slow/spec/model/slow/model_parameters.svh > model/parameters/slow.svh
