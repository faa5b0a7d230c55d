magic
tech sky130A
timestamp 0
<< metal1 >>
rect -200 0 200 50
<< metal2 >>
rect 0 100 50 150
<< labels >>
rlabel metal1 -200 0 200 50 0 G
port 1 nsew
rlabel metal2 0 100 50 150 0 H
port 1 nsew
<< end >>
