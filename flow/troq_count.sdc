# ==============================================================================
#  troq_count.sdc   Clocks and pin timing of troq_count
# ==============================================================================

current_design troq_count

# Clocks
set div4_period 1.429
set ref_period  10.0

create_clock -name div4    -period $div4_period [get_ports DIV4]
create_clock -name ref_clk -period $ref_period  [get_ports REF_CLK]

# The domains meet only through two-stage synchronisers and the toggle hand-back,
# and the word is still for several DIV4 cycles before the toggle moves.
set_clock_groups -asynchronous -group ref_clk -group div4

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Pins
# TEST and RST_N assert the reset at once and are released through the
# synchronisers, so neither has a timed path.
set_false_path -from [get_ports {TEST RST_N}]

set_input_delay  [expr 0.2 * $ref_period] -clock ref_clk [get_ports WIN*]
set_output_delay [expr 0.2 * $ref_period] -clock ref_clk [get_ports {COUNT* DONE ERR}]

set_load 0.01 [all_outputs]
