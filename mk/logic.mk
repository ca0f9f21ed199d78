# SAR logic: cosimulation object, kit cells and the transistor netlist

LOGIC_BUILD := build/logic
LOGIC_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_SPICE_KIT := $(LOGIC_KIT)/spice/sky130_fd_sc_hd.spice
LOGIC_LIBERTY := $(LOGIC_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_SCRIPT := scripts/logic_spice.py

LOGIC_OUTPUTS := $(LOGIC_BUILD)/keesar_sar_cosim.vvp \
                 $(LOGIC_BUILD)/keesar_sar_cosim_k1.vvp \
                 $(LOGIC_BUILD)/keesar_logic_cells.spice \
                 $(LOGIC_BUILD)/keesar_logic_tr.spice

.PHONY: logic logic-cell logic-bench logic-clean

logic: $(LOGIC_OUTPUTS)

$(LOGIC_BUILD):
	mkdir -p $@

$(LOGIC_SPICE_KIT) $(LOGIC_LIBERTY):
	@echo "missing $@: set PDK_ROOT to the directory that holds sky130A" >&2
	@false

# Icarus objects for d_cosim: the macro's logic, and the same with one frame for each side and
# polarity of a calibration (K = 1), which the calibration bench runs to fit CI's time
$(LOGIC_BUILD)/keesar_sar_cosim.vvp: rtl/keesar_sar_cosim.sv rtl/keesar_sar.sv | $(LOGIC_BUILD)
	iverilog -g2012 -Wall -o $@ $^

$(LOGIC_BUILD)/keesar_sar_cosim_k1.vvp: rtl/keesar_sar_cosim.sv rtl/keesar_sar.sv | $(LOGIC_BUILD)
	iverilog -g2012 -Wall -Pkeesar_sar_cosim.K=1 -o $@ $^

# kit buffers of the cosimulated cell
$(LOGIC_BUILD)/keesar_logic_cells.spice: cells/keesar_logic.spice $(LOGIC_SCRIPT) $(LOGIC_SPICE_KIT) | $(LOGIC_BUILD)
	python3 $(LOGIC_SCRIPT) cells --kit $(LOGIC_SPICE_KIT) --source $< --out $@

# synthesis to sky130_fd_sc_hd
# lpflow cells are isolation cells for power domains, so abc must not pick them as gates.
$(LOGIC_BUILD)/keesar_sar_synth.json: rtl/keesar_sar.sv $(LOGIC_LIBERTY) | $(LOGIC_BUILD)
	yosys -q -l $(LOGIC_BUILD)/keesar_sar_synth.log -p "\
	    read_slang $< --top keesar_sar; \
	    hierarchy -top keesar_sar; \
	    synth -top keesar_sar -flatten; \
	    dfflibmap -liberty $(LOGIC_LIBERTY); \
	    abc -liberty $(LOGIC_LIBERTY) -dont_use *lpflow*; \
	    opt_clean -purge; \
	    tee -o $(LOGIC_BUILD)/keesar_sar_stat.txt stat -liberty $(LOGIC_LIBERTY); \
	    write_verilog -noattr $(LOGIC_BUILD)/keesar_sar_synth.v; \
	    write_json $@"

# transistor view for the power bench
$(LOGIC_BUILD)/keesar_logic_tr.spice: $(LOGIC_BUILD)/keesar_sar_synth.json $(LOGIC_SCRIPT) $(LOGIC_SPICE_KIT)
	python3 $(LOGIC_SCRIPT) netlist --kit $(LOGIC_SPICE_KIT) --json $< --out $@

# the committed cell is typed out by the script
logic-cell: $(LOGIC_SCRIPT)
	python3 $(LOGIC_SCRIPT) cell --out cells/keesar_logic.spice

# self-checking bench around the behavioural model, in build/logic_bench
logic-bench:
	python3 -m keesar.logicbench

logic-clean:
	rm -rf $(LOGIC_BUILD)
