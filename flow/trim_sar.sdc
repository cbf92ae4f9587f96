# ----------------------------------------------------------------------------
# trim_sar.sdc    timing constraints of the trim search
# ----------------------------------------------------------------------------

current_design trim_sar

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set period 25000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# 5 % on-chip variation on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set inputs  [get_ports {rst_n start cmp}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n start cmp}]
set_load 0.020 $outputs

# ----------------------------------------------------------------------------
# Port delays
# ----------------------------------------------------------------------------

# Tester logic on the same clock
set_input_delay -clock clk -max 50.0 [get_ports {rst_n start}]
set_input_delay -clock clk -min  2.0 [get_ports {rst_n start}]

# The comparator's latch changes only after CMP_CLK rises, which follows the
# falling clock edge, so cmp is timed from that edge
set_input_delay -clock clk -clock_fall -max 100.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min   2.0 [get_ports cmp]

# Level shifters, comparator switches and the tester
set_output_delay -clock clk -max 100.0 $outputs
set_output_delay -clock clk -min   0.0 $outputs
