.PHONY: model-sweep

# calibration of the real-number model over supply and temperature, about 20 minutes on one core
model-sweep: all
	python3 scripts/model_sweep.py --out doc/model_sweep.txt
