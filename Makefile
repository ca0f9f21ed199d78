# KEESAR: build the logic and the drawn array, convert at typical, and run the sign-off
PYTHON ?= python3

.PHONY: all logic demo test pytest signoff signoff-array signoff-converter switch-sweep clean

all: logic layout

include mk/logic.mk
include mk/switch.mk
include mk/sweeps.mk
include mk/trim_step.mk
include mk/layout.mk
include mk/crossings.mk
include mk/flow.mk
include mk/datasheet.mk
include mk/sampler_hold.mk
include mk/calibration_model.mk
include mk/calibration.mk

demo: logic layout
	signoff sim signoff/keesar.toml convert --corner tt

pytest: extracted
	$(PYTHON) -m pytest -q tests

# both configurations, whole: the drawn array alone, then the converter on it
signoff: signoff-array signoff-converter

signoff-array: layout
	signoff run signoff/keesar_cdac.toml

# Four runs at a time: the model bench runs five decks at once, and three corners of it beside
# the power bench came close to the machine's memory; at eight the power deck was killed.
signoff-converter: logic layout
	signoff run -j 4 signoff/keesar.toml

test: pytest signoff

clean:
	rm -rf build
