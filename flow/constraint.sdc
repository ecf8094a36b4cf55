# Calibration controller constraints

# Clock from the bench
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Apply the 5% on-chip variation to cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports like the buffers at the driver's logic pins
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Settle the outputs within a tenth of the period
# cal, rst and both trim codes drive analog switches and DACs, which nothing
# samples with clk, so the budget only keeps the two codes and rst in step.
set outputs [all_outputs]
set_output_delay -max 900 -clock clk $outputs
set_output_delay -min 0 -clock clk $outputs

# Bound the asynchronous inputs and drop their hold and removal checks
# A low en clears every register without a clock. Its rise passes two
# synchroniser flops, and no other register leaves its cleared state before the
# second one rises. cmp_p and cmp_n come from free-running comparators whose
# decision settles microseconds before the sampling edge. A late decision can
# leave that bit's flop metastable, and no register reads the bit before the
# next edge. The reference to clk is nominal because the 10 ns bound replaces
# the setup and recovery checks. The bound keeps each net short against the tree.
set asynchronous [get_ports {en cmp_p cmp_n}]
set_input_delay 0 -clock clk $asynchronous
set_max_delay 10 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
