# tavel_le4 constraints

current_design tavel_le4

# Virtual clock for the data ports
# The flow reads clk_period by name to give ABC its target.
set clk_period 5.0
create_clock -name vclk -period $clk_period

set data_inputs [get_ports {A[*] X0[*] X1[*] CIN}]
set data_outputs [get_ports {SUM[*] COUT}]

# Budget a fifth of the period on each side
set_input_delay [expr {0.2 * $clk_period}] -clock vclk $data_inputs
set_output_delay [expr {0.2 * $clk_period}] -clock vclk $data_outputs

# Treat configuration as static
# The latches are written only while the slice is idle, so neither the write
# port nor the latch outputs take part in timing. No clock is declared on the
# decoded gates, so the latches launch and capture nothing.
set_false_path -from [get_ports {CFG_D CFG_WE CFG_ADDR[*]}]

