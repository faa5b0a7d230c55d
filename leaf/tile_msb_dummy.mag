magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect 0 2070 4170 2166
rect 0 1544 4170 1566
rect 0 1492 834 1544
rect 886 1492 964 1544
rect 1016 1492 4170 1544
rect 0 1470 4170 1492
rect 0 434 4170 456
rect 0 382 834 434
rect 886 382 964 434
rect 1016 382 4170 434
rect 0 360 4170 382
<< via1 >>
rect 834 1492 886 1544
rect 964 1492 1016 1544
rect 834 382 886 434
rect 964 382 1016 434
<< metal2 >>
rect 3223 2014 3297 2023
rect 3223 1958 3232 2014
rect 3288 1958 3297 2014
rect 3223 1949 3297 1958
rect 823 1546 897 1555
rect 823 1490 832 1546
rect 888 1490 897 1546
rect 823 1481 897 1490
rect 953 1546 1027 1555
rect 953 1490 962 1546
rect 1018 1490 1027 1546
rect 953 1481 1027 1490
rect 823 436 897 445
rect 823 380 832 436
rect 888 380 897 436
rect 823 371 897 380
rect 953 436 1027 445
rect 953 380 962 436
rect 1018 380 1027 436
rect 953 371 1027 380
<< via2 >>
rect 3232 1958 3288 2014
rect 832 1544 888 1546
rect 832 1492 834 1544
rect 834 1492 886 1544
rect 886 1492 888 1544
rect 832 1490 888 1492
rect 962 1544 1018 1546
rect 962 1492 964 1544
rect 964 1492 1016 1544
rect 1016 1492 1018 1544
rect 962 1490 1018 1492
rect 832 434 888 436
rect 832 382 834 434
rect 834 382 886 434
rect 886 382 888 434
rect 832 380 888 382
rect 962 434 1018 436
rect 962 382 964 434
rect 964 382 1016 434
rect 1016 382 1018 434
rect 962 380 1018 382
<< metal3 >>
rect 80 0 280 5344
rect 360 0 420 5344
rect 500 0 560 5344
rect 798 1546 1198 5344
rect 3210 2018 3310 2036
rect 3210 1954 3228 2018
rect 3292 1954 3310 2018
rect 3210 1936 3310 1954
rect 798 1490 832 1546
rect 888 1490 962 1546
rect 1018 1490 1198 1546
rect 798 436 1198 1490
rect 798 380 832 436
rect 888 380 962 436
rect 1018 380 1198 436
rect 798 0 1198 380
<< via3 >>
rect 3228 2014 3292 2018
rect 3228 1958 3232 2014
rect 3232 1958 3288 2014
rect 3288 1958 3292 2014
rect 3228 1954 3292 1958
<< metal4 >>
rect 3220 2018 3300 2384
rect 3220 1954 3228 2018
rect 3292 1954 3300 2018
rect 3220 1946 3300 1954
rect 0 1160 4170 1240
rect 0 980 4170 1060
rect 0 720 4170 800
rect 0 500 4170 580
use unitcell_msb_dummy  cell0
timestamp 1
transform 1 0 0 0 1 360
box 0 0 3796 1806
use holdcap  ch0 build/mag
timestamp 1
transform 1 0 798 0 1 2264
box 0 0 3372 3080
<< labels >>
rlabel metal4 0 980 4170 1060 0 SAMPLE
port 1 nsew signal input
rlabel metal4 0 720 4170 800 0 VBN
port 2 nsew signal input
rlabel metal4 0 1160 4170 1240 0 VCAS
port 3 nsew signal input
rlabel metal4 0 500 4170 580 0 X
port 4 nsew signal bidirectional
rlabel metal3 80 0 280 5344 0 ICAL
port 5 nsew signal bidirectional
rlabel metal3 360 0 420 5344 0 OUTP
port 6 nsew signal output
rlabel metal3 500 0 560 5344 0 OUTN
port 7 nsew signal output
rlabel metal1 0 2070 4170 2166 0 VDD
port 8 nsew power bidirectional
rlabel metal1 0 360 4170 456 0 VSS
port 9 nsew ground bidirectional
rlabel metal3 798 0 1198 5344 0 VSS
port 9 nsew ground bidirectional
<< end >>
