magic
tech sky130A
timestamp 0
<< metal1 >>
rect -200 0 200 50
<< labels >>
rlabel metal1 s -200 25 200 25 0 FLAT
port 1 nsew
<< end >>
