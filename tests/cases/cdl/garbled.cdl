* garbled: a resistor line the reader does not know
.SUBCKT tavel_test_bad A Y VGND VNB
R1 A Y 1k
.ENDS
