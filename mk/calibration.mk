# On-chip calibration through the whole converter at K = 4 over mismatch seeds, recorded in runs/calibration.md
.PHONY: calibration-sweep
CALIBRATION_SWEEP_OUT := build/calibration_sweep

# Four runs at once, each a deck of about 1.1 GB on one core. The record is written even when
# runs fail, and the target then fails after it.
calibration-sweep: logic layout
	python3 scripts/calibration_sweep.py --jobs 4 --out $(CALIBRATION_SWEEP_OUT)
