# KEESAR: build the logic, convert at typical, and run the sign-off
PYTHON ?= python3

.PHONY: all logic demo test pytest signoff switch-sweep clean

all: logic

include mk/logic.mk
include mk/switch.mk

demo: logic
	signoff sim signoff/keesar.toml convert --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: logic
	signoff run signoff/keesar.toml

test: pytest signoff

clean:
	rm -rf build
