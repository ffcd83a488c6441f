# Times in ps, loads in fF. A template: benches/flow.py writes the figures between @ signs from its
# own runs of the ring and the sampler at ss and ff before the flow reads the constraints.

# CLOCKS
# div_clk is timed at band 31, code 63 at ff divided by 8, a superset of what the band search reaches.
create_clock -name ref_clk -period 4000 [get_ports ref_clk]
create_clock -name div_clk -period @DIV_PERIOD_PS@ [get_ports div_clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# SAMPLED STATE
# The sampler is clocked by the same ref_clk edge that enters our ref_clk port, so its state counts
# from the port, after the sampler's delay into the logic's first cell, at ff for the minimum and ss for
# the maximum.
set_input_delay -clock ref_clk -min @STATE_MIN_PS@ [get_ports {state[*]}]
set_input_delay -clock ref_clk -max @STATE_MAX_PS@ [get_ports {state[*]}]

# REGISTER BUS AND STATUS
# The bus is driven by flops of the tile's register block on ref_clk, so it changes no earlier than the
# kit's DFFHQNx1 clock-to-output at the fast corner, 32.2 ps at the smallest slew and load of its
# table in the SEQ RVT FF library.
set ref_ports [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock ref_clk -min 32 $ref_ports
set_input_delay -clock ref_clk -max 1000 $ref_ports
set_output_delay -clock ref_clk -min 0 [all_outputs]
set_output_delay -clock ref_clk -max 1000 [all_outputs]

# RESET
# rst_n clears the flops at once, and each domain releases it through its own two-flop synchronizer.
set_false_path -from [get_ports rst_n]

# COUNTER CROSSING
# The counters reach the ref domain as binary words, which is safe because the phase rule reads only a
# counter that last changed two ring cycles before the sample. STA bounds their data path alone by those
# two cycles at the fastest band less the sampler's delay, the tighter of ss and ff, and one bound serves
# both library corners. The flow bench reports what div_clk's insertion delay and the sampling flop's
# setup leave of the rule's margin at each corner.
set_max_delay -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks ref_clk] @CROSSING_PS@
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]
