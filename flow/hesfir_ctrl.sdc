# hesfir_ctrl constraints for the stock flow

# Budgets count from CLK at the IP's pin, not from the clock tree's mean arrival, because FRAME,
# IN and the analog blocks are all timed against that pin. The tree's latency is inside every
# budget below.
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# sources: 500 ohm (in the Liberty unit, kohm) with 0.2 ns edges
set_drive 0.5 [all_inputs]
set_input_transition 0.2 [all_inputs]

# loads
# Every control gets the heaviest one's load. RDEN reaches three gates in each of the four taps
# and two in each of the adder's four input branches, about 50 fF, plus 80 fF of wire.
set_load 0.15 [all_outputs]

# FRAME
# Its edges may lie up to 24 ns either side of the rising CLK edges that bound phase 1, and the
# falling edge between them samples it.
set_input_delay -clock clk -max 24 [get_ports frame]
set_input_delay -clock clk -min -24 [get_ports frame]

# mode inputs
# TEN, TSEL and TEST are taken to change 0 to 20 ns after a rising CLK edge (the benches move TSEL
# 10 ns after one). Any input added later falls in this group.
set mode_inputs {}
foreach port [all_inputs -no_clocks] {
    if {[get_name $port] ni {frame rst_n}} { lappend mode_inputs $port }
}
set_input_delay -clock clk -max 20 $mode_inputs
set_input_delay -clock clk -min 0 $mode_inputs

# reset
# RSTN is asserted asynchronously and meets only the two synchroniser flops, so its release
# needs no hold or removal check. The bound keeps the assertion path short. The zero input delay
# only gives the port a clock, and the bound replaces its recovery check.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 5 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# controls
# Outputs change on both CLK edges. Each must settle within 5 ns of the edge that launches it,
# before IN can rise 5 ns after the phase-1 edge, and must not move before that edge. With the
# opposite edge 25 ns later that is an output delay of 20 ns against each edge.
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_output_delay -clock clk -clock_fall -add_delay -max 20 [all_outputs]
set_output_delay -clock clk -clock_fall -add_delay -min 0 [all_outputs]
