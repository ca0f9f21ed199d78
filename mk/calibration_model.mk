# On-chip trim search in the model over MIM mismatch samples, recorded in runs/calibration_model.md
# Outside CI; needs matplotlib (pip install matplotlib==3.11.2).
PYTHON ?= python3
CALIBRATION_RUN ?= runs/signoff_2026-12-25c

.PHONY: calibration-model

calibration-model:
	$(PYTHON) scripts/calibration_model.py --run $(CALIBRATION_RUN)
