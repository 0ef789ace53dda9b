cell = "route_wide_and_target"

[pins]
A = "input"
B = "input"
X = "output"

[generator]
placement_deterministic_time = 30.0
routing_candidates = 8
routing_rounds = 100
routing_rlimit = 100000000
routing_met1_target = 0
routing_wire_target = 0
extra_sites = 0
allow_met1 = true
break_column = true
narrow_signal = false

[[sizing_group]]
name = "nand_n"
devices = ["MN1", "MN2"]

[[sizing_group]]
name = "nand_p"
devices = ["MP1", "MP2"]

[[sizing_group]]
name = "out_n"
devices = ["MN3"]

[[sizing_group]]
name = "out_p"
devices = ["MP3"]
