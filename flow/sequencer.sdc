# Sequencer constraints

source /opt/signoff/sdc.tcl

# Clock from the bench
create_clock -name clk -period 1.0 [get_ports clk]

# Warm-up ripple counter
# Each stage is clocked by the previous stage's inverted output, so its clock is declared at its
# own clock pin and every stage's self-toggle is timed. The master is named, because OpenSTA does
# not return when it has to find the master of a chain of generated clocks itself.
set master clk
for {set stage 1} {$stage < 9} {incr stage} {
    create_generated_clock -name warmup_$stage -divide_by 2 -master_clock $master \
        -source [get_pins warmup_[expr {$stage - 1}]/CLK] [get_pins warmup_$stage/CLK]
    set master warmup_$stage
}

# A stage's clock comes from the stage before it, which the same reset holds, so no edge of that
# clock can come near the reset's release.
for {set stage 1} {$stage < 9} {incr stage} {
    set_false_path -hold -to [get_pins warmup_$stage/RESET_B]
}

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

# The warm-up tap arrives after the ripple through the counter and is sampled as asynchronous.
# Bound its own delay to one period, and drop the hold check, which the ripple meets by ns.
set_max_delay 1.0 -ignore_clock_latency -to [get_pins warmup_sample/D]
set_false_path -hold -to [get_pins warmup_sample/D]

# rst_n and slow are asynchronous and meet two synchroniser registers each.
# Bound their delay to one period against the tree, and drop the hold check that no sender can keep.
set_max_delay 1.0 -ignore_clock_latency -from [get_ports {rst_n slow}]
set_false_path -hold -from [get_ports {rst_n slow}]
