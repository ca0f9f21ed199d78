# keesar_sar at 16 MHz, timed at the slow and fast corners
set period 62.5
# The chip's own logic on CLK takes up to this share of the period on either side of the macro.
set chip_share 0.3

create_clock -name CLK -period $period [get_ports CLK]

# STROBE clock gate
# STROBE is CLK low inside the strobe window, so it rises as CLK falls. Synthesis names the
# gate freely, and it is found as the driver of the port's net. A combinational clock on its
# output keeps OpenSTA from tracing the strobe's latency through the window register.
set strobe_gate [get_pins -of_objects [get_nets STROBE] -filter "direction == output"]
create_generated_clock -name STROBE -combinational -invert \
    -source [get_ports CLK] $strobe_gate

# margin for the clock's jitter
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

# DEC leaves the comparator's set-reset latch about 1.4 ns after STROBE rises at the slow
# corner. We allow 3 ns because small inputs take longer to resolve. The latch holds DEC until
# the next strobe, so its minimum is zero.
set_input_delay -clock STROBE -max 3.0 [get_ports DEC]
set_input_delay -clock STROBE -min 0.0 [get_ports DEC]

set chip_inputs [get_ports {EN RST_N CAL TRIMP* TRIMN*}]
set_input_delay -clock CLK -max [expr {$chip_share * $period}] $chip_inputs
set_input_delay -clock CLK -min 0.0 $chip_inputs

# EN and RST_N only clear registers. The release of EN meets the two-flop synchronizer, and
# the code register's load enable stays low for two edges after RST_N rises, so removal is
# not checked. Recovery keeps the input delay as its bound.
set_false_path -hold -from [get_ports {EN RST_N}]

# code to the chip, over a longer wire
set code [get_ports {SIGN MAG* DONE CAL_DONE}]
set_output_delay -clock CLK -max [expr {$chip_share * $period}] $code
set_output_delay -clock CLK -min 0.0 $code
set_load 0.02 $code

# controls to the analog core
# The array must settle before STROBE rises on the falling edge, so the controls are timed
# against that edge, and the switches get 25 ns (80%) of the 31.25 ns half period.
set controls [get_ports {BIASEN SAMP SAMPE UP* DN* TUP* TDN*}]
set_output_delay -clock CLK -clock_fall -max 25.0 $controls
set_output_delay -clock CLK -clock_fall -min 0.0 $controls

# a buf_4 input in the core (2.4 fF) and its wire
set_load 0.01 [get_ports {BIASEN SAMP SAMPE STROBE UP* DN* TUP* TDN*}]
