# Sweeps outside CI; each writes its record under runs/
.PHONY: mismatch-sweep
mismatch-sweep:
	python3 scripts/mismatch_sweep.py

.PHONY: array-mismatch-sweep
array-mismatch-sweep:
	python3 scripts/array_mismatch.py
