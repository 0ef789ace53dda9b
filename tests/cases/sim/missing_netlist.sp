Testbench whose cell netlist was never written
.include cells/tavel_missing_1.spice
v1 a 0 1.8
xcell a y tavel_missing_1
.tran 10p 1n
.meas tran v_y find v(y) at=0.5n
.end
