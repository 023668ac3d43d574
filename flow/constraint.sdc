# Output logic constraints

set clk_period 4.0

# clock from the clock generator
create_clock -name ock -period $clk_period [get_ports OCK]
set_clock_uncertainty 0.05 [get_clocks ock]

# DCLK is OCK forwarded to the pad beside the code
create_generated_clock -name dclk -source [get_ports OCK] -divide_by 1 [get_ports DCLK]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports OCK]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {G[*] V RST_B}]
set_load 0.015 [all_outputs]

# ROM rows, valid 0.5 ns before OCK rises and held 0.15 ns after it at the fast corner
set_input_delay -clock ock -max [expr {$clk_period - 0.5}] [get_ports {G[*] V}]
set_input_delay -clock ock -min 0.15 [get_ports {G[*] V}]

# code valid at the pad by DCLK falling, where the receiver captures it
set_output_delay -clock dclk -clock_fall -max 0.0 [get_ports {D[*]}]
set_output_delay -clock dclk -clock_fall -min 0.0 [get_ports {D[*]}]

# RST_B comes from a pin with no timing to OCK, so its release is bounded to one period
# from the pin instead of a recovery check, and its removal is left untimed.
set_max_delay -ignore_clock_latency $clk_period -from [get_ports RST_B]
set_false_path -hold -from [get_ports RST_B]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
