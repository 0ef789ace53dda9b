* Ports of an adder cell, for tests that stop before any simulation
.subckt tavel_test_adder A B CIN VGND VNB VPB VPWR COUT SUM
R1 A SUM 1k
R2 B COUT 1k
.ends
