# Sequencer constraints

source /opt/signoff/sdc.tcl

# Clock from the bench
create_clock -name clk -period 1.0 [get_ports clk]

# Drivers and loads
# phase_buf's largest input is fclk (3 um of gate, about 4 fF), so every output gets 5 fF with its wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Derates, 5% each way
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Port budgets against the mean clock arrival
set outside [at_mean_arrival clk]

# din comes from a register of the bench on the same clock.
set_input_delay {*}$outside -max 0.40 [get_ports din]
set_input_delay {*}$outside -min 0.10 [get_ports din]

# fclk, tx and d drive phase_buf, which is not clocked, and req the bench's pattern register.
# Each must settle 0.2 ns before the next edge and hold past the edge itself.
set_output_delay {*}$outside -max 0.20 [get_ports {req fclk tx d}]
set_output_delay {*}$outside -min 0.00 [get_ports {req fclk tx d}]

# rst_n and slow are asynchronous and meet two synchroniser registers each.
# Bound their delay to one period against the tree, and drop the hold check that no sender can keep.
set_max_delay 1.0 -ignore_clock_latency -from [get_ports {rst_n slow}]
set_false_path -hold -from [get_ports {rst_n slow}]
