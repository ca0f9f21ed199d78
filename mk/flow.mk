# Stock OpenROAD flow for keesar_sar on sky130hd
FLOW_BUILD := build/flow

.PHONY: flow

flow:
	scripts/flow.sh $(FLOW_BUILD)
