# Diode-select register: sclk at 10 MHz, cs_n the clock of the applied word
current_design select_reg

set period 100.0

create_clock -name sclk -period $period [get_ports sclk]
create_clock -name cs_clk -period $period [get_ports cs_n]
set_clock_uncertainty 0.25 [all_clocks]

# built trees once the flow or a sign-off session says so
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# sdi and rst_n change after the falling edge of sclk (SPI mode 0)
set_input_delay -clock sclk -clock_fall -max 10.0 [get_ports {sdi rst_n}]
set_input_delay -clock sclk -clock_fall -min 0.0 [get_ports {sdi rst_n}]
set_input_transition 1.0 [all_inputs]

# cs_n is also the chain's shift enable. It falls at least half a period before the first
# rising edge of sclk and rises at least half a period after the last, so the enable has that
# long to arrive, and no sclk edge comes close enough to the change to need a hold check.
set_max_delay -ignore_clock_latency 40.0 -from [get_ports cs_n] -to [all_registers -clock sclk]
set_false_path -hold -from [get_ports cs_n] -to [all_registers -clock sclk]

# the next register of a chain takes sdo on the next rising edge of sclk
set_output_delay -clock sclk -max 20.0 [get_ports sdo]
set_output_delay -clock sclk -min 0.0 [get_ports sdo]
set_load 0.05 [get_ports sdo]

# switch gates, ranges and trim codes: static controls, the select switches' gates the largest load
set controls [get_ports {a_n* b_n* p_n* lo_a lo_b trim_a* trim_b*}]
set_output_delay -clock cs_clk -max 20.0 $controls
set_output_delay -clock cs_clk -min 0.0 $controls
set_load 0.3 $controls

# The chain holds still while cs_n is high, and cs_n rises at least half a period after the
# last rising edge of sclk, so the applied word has that long to take the chain and no hold
# check applies across.
set_max_delay -ignore_clock_latency 40.0 -from [all_registers -clock sclk] -to [all_registers -clock cs_clk]
set_false_path -hold -from [all_registers -clock sclk] -to [all_registers -clock cs_clk]

# 5 % derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
