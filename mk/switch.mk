# R_on sweep of the sampling and switch-box gates at every CI corner
.PHONY: switch-sweep
switch-sweep:
	python3 benches/switch_ron.py
