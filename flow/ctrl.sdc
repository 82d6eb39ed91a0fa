current_design ctrl

set clk_period 250
set ev_period 50

create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name ev -period $ev_period [get_ports ev]
set_clock_uncertainty 0.25 [all_clocks]

# host pins, 20% of the clock period each way
set host_inputs [get_ports {rst_n force_range frange}]
set host_outputs [get_ports {rsel hold restore evt evt_range ovr}]
set_input_delay 50 -clock clk $host_inputs
set_output_delay 50 -clock clk $host_outputs

# ph goes to the swap drivers, 20% of the event period
set_output_delay 10 -clock ev [get_ports ph]

set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $host_inputs

# the two domains are asynchronous
# the falling-edge range copy and the host inputs reach the tag register, which the clock domain reads a clock later
set_false_path -from [get_clocks clk] -to [get_clocks ev]

# the Gray count is sampled by two flip-flops, so a bit only needs to arrive within one event period
# the tags and the EV level are read a clock later or through their own synchroniser, so they stay untimed
# a net named in -through crashes OpenSTA while it seeds the clock arrivals, so the tags are named by their driver pins
set_max_delay $ev_period -ignore_clock_latency -from [get_clocks ev] -to [get_clocks clk]
set_false_path -hold -from [get_clocks ev] -to [get_clocks clk]
set_false_path -from [get_clocks ev] -through [get_pins -of_objects [get_nets {event_ranges[*]}] -filter "direction == output"] -to [get_clocks clk]
set_false_path -from [get_ports ev] -to [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
