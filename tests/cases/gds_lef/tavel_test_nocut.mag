magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 29 29 63 85
<< labels >>
flabel locali s 29 63 63 85 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 92 544
<< end >>
