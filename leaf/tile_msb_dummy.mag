magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect 0 2070 4170 2166
rect 0 1862 60 1950
rect 0 1856 64 1862
rect 0 1804 6 1856
rect 58 1804 64 1856
rect 0 1798 64 1804
rect 0 1566 60 1798
rect 3796 1566 3860 1665
rect 0 1544 4170 1566
rect 0 1492 834 1544
rect 886 1492 964 1544
rect 1016 1492 4170 1544
rect 0 1470 4170 1492
rect 3756 1186 3832 1192
rect 3756 1134 3774 1186
rect 3826 1134 3832 1186
rect 3756 1128 3832 1134
rect 0 434 4170 456
rect 0 382 123 434
rect 175 382 834 434
rect 886 382 964 434
rect 1016 382 1065 434
rect 1117 382 1360 434
rect 1412 382 1655 434
rect 1707 382 2738 434
rect 2790 382 4170 434
rect 0 360 4170 382
<< via1 >>
rect 6 1804 58 1856
rect 834 1492 886 1544
rect 964 1492 1016 1544
rect 3774 1134 3826 1186
rect 123 382 175 434
rect 834 382 886 434
rect 964 382 1016 434
rect 1065 382 1117 434
rect 1360 382 1412 434
rect 1655 382 1707 434
rect 2738 382 2790 434
<< metal2 >>
rect 3223 2014 3297 2023
rect 3223 1958 3232 2014
rect 3288 1958 3297 2014
rect 0 1862 60 1950
rect 3223 1949 3297 1958
rect 0 1856 64 1862
rect 0 1804 6 1856
rect 58 1804 64 1856
rect 0 1798 64 1804
rect 0 1725 60 1798
rect 823 1546 897 1555
rect 823 1490 832 1546
rect 888 1490 897 1546
rect 823 1481 897 1490
rect 953 1546 1027 1555
rect 953 1490 962 1546
rect 1018 1490 1027 1546
rect 953 1481 1027 1490
rect 3679 1186 3832 1192
rect 3679 1134 3774 1186
rect 3826 1134 3832 1186
rect 3679 1128 3832 1134
rect 117 434 181 440
rect 117 382 123 434
rect 175 382 181 434
rect 117 376 181 382
rect 823 436 897 445
rect 823 380 832 436
rect 888 380 897 436
rect 823 371 897 380
rect 953 436 1027 445
rect 953 380 962 436
rect 1018 380 1027 436
rect 953 371 1027 380
rect 1059 434 1123 440
rect 1059 382 1065 434
rect 1117 382 1123 434
rect 1059 376 1123 382
rect 1354 434 1418 440
rect 1354 382 1360 434
rect 1412 382 1418 434
rect 1354 376 1418 382
rect 1649 434 1713 440
rect 1649 382 1655 434
rect 1707 382 1713 434
rect 1649 376 1713 382
rect 2732 434 2796 440
rect 2732 382 2738 434
rect 2790 382 2796 434
rect 2732 376 2796 382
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
use unitcell_msb  cell0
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
