# lep_cal through the stock OpenROAD flow, in build/flow

sta:
	python3 benches/flow.py
