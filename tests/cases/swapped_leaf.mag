magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 100 100
rect 200 0 300 100
rect 400 0 500 100
<< labels >>
rlabel metal1 0 0 100 100 0 A
port 1 nsew
rlabel metal1 200 0 300 100 0 B
port 2 nsew
rlabel metal1 400 0 500 100 0 probe
<< end >>
