# Sweeps outside CI; each writes its record under runs/
.PHONY: mismatch-sweep
mismatch-sweep:
	python3 scripts/mismatch_sweep.py

.PHONY: array-mismatch-sweep
array-mismatch-sweep:
	python3 scripts/array_mismatch.py

# EN-low pulse on the whole converter at tt, recorded in runs/en_pulse.md
.PHONY: en-pulse

en-pulse: logic layout
	signoff sim sweeps/en_pulse.toml en_pulse --corner tt -j 1 --out build/en_pulse

# model SNDR at ss_cold with the sampler's track gates widened, on copies; recorded in runs/sampler_width.md
.PHONY: sampler-width-sweep
sampler-width-sweep: logic layout
	python3 scripts/sampler_width.py 2 4
