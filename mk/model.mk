# Model fit from lep_afe at every corner, its Icarus run and the transistor check

MODEL_CONFIG ?= signoff/lepbridge.toml
MODEL_CORNERS := tt,ss_cold,ss_hot,ss_hot_rlow,ff_hot
MODEL_OUT ?= build/model

# The table is printed even when a corner fails, and the target still fails then.
model: all
	@status=0; \
	echo "signoff sim $(MODEL_CONFIG) model --corner $(MODEL_CORNERS) -j 2 --out $(MODEL_OUT)"; \
	signoff sim $(MODEL_CONFIG) model --corner $(MODEL_CORNERS) -j 2 --out $(MODEL_OUT) || status=$$?; \
	python3 benches/model.py --table $(MODEL_OUT) || status=1; \
	exit $$status
