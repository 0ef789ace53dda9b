# Complete configuration with every key and table
cell = "tavel_ama1_1"
peer = "sky130_fd_sc_hd__fa_1"

[pins]
A = "input"
B = "input"
CIN = "input"
COUT = "output"
SUM = "output"

[generator]
placement_deterministic_time = 12.5
routing_candidates = 12
routing_rounds = 450
routing_rlimit = 250000000
routing_met1_target = 1000
routing_wire_target = 1000
extra_sites = 2
allow_met1 = false
break_column = false
narrow_signal = false

[[sizing_group]]
name = "carry_n"
devices = ["MN0", "MN1"]

[[sizing_group]]
name = "output_p"
devices = ["MP8"]
