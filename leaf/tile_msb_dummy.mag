magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect 0 2070 4030 2166
rect 0 1862 60 1950
rect 0 1856 64 1862
rect 0 1804 6 1856
rect 58 1804 64 1856
rect 0 1798 64 1804
rect 0 1566 60 1798
rect 3796 1566 3860 1665
rect 0 1544 4030 1566
rect 0 1492 706 1544
rect 758 1492 4030 1544
rect 0 1470 4030 1492
rect 3756 1186 3832 1192
rect 3756 1134 3774 1186
rect 3826 1134 3832 1186
rect 3756 1128 3832 1134
rect 0 434 4030 456
rect 0 382 123 434
rect 175 382 706 434
rect 758 382 1065 434
rect 1117 382 1360 434
rect 1412 382 1655 434
rect 1707 382 2738 434
rect 2790 382 4030 434
rect 0 360 4030 382
<< via1 >>
rect 6 1804 58 1856
rect 706 1492 758 1544
rect 3774 1134 3826 1186
rect 123 382 175 434
rect 706 382 758 434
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
rect 695 1546 769 1555
rect 695 1490 704 1546
rect 760 1490 769 1546
rect 695 1481 769 1490
rect 3679 1186 3832 1192
rect 3679 1134 3774 1186
rect 3826 1134 3832 1186
rect 3679 1128 3832 1134
rect 117 434 181 440
rect 117 382 123 434
rect 175 382 181 434
rect 117 376 181 382
rect 695 436 769 445
rect 695 380 704 436
rect 760 380 769 436
rect 695 371 769 380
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
rect 704 1544 760 1546
rect 704 1492 706 1544
rect 706 1492 758 1544
rect 758 1492 760 1544
rect 704 1490 760 1492
rect 704 434 760 436
rect 704 382 706 434
rect 706 382 758 434
rect 758 382 760 434
rect 704 380 760 382
<< metal3 >>
rect 80 0 140 5344
rect 220 0 280 5344
rect 360 0 420 5344
rect 658 1546 1058 5344
rect 3210 2018 3310 2036
rect 3210 1954 3228 2018
rect 3292 1954 3310 2018
rect 3210 1936 3310 1954
rect 658 1490 704 1546
rect 760 1490 1058 1546
rect 658 436 1058 1490
rect 658 380 704 436
rect 760 380 1058 436
rect 658 0 1058 380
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
rect 0 1790 4030 1870
rect 0 1608 4030 1688
rect 0 1160 4030 1240
rect 0 720 4030 800
use unitcell_msb  cell0
timestamp 1
transform 1 0 0 0 1 360
box 0 0 3796 1806
use holdcap  ch0 build/mag
timestamp 1797754532
transform 1 0 658 0 1 2264
box 0 0 3372 3080
<< labels >>
rlabel metal4 0 1790 4030 1870 0 SAMPLE
port 1 nsew signal input
rlabel metal4 0 720 4030 800 0 VBN
port 2 nsew signal input
rlabel metal4 0 1160 4030 1240 0 VCAS
port 3 nsew signal input
rlabel metal4 0 1608 4030 1688 0 X
port 4 nsew signal bidirectional
rlabel metal3 80 0 140 5344 0 ICAL
port 5 nsew signal bidirectional
rlabel metal3 220 0 280 5344 0 OUTP
port 6 nsew signal output
rlabel metal3 360 0 420 5344 0 OUTN
port 7 nsew signal output
rlabel metal1 0 2070 4030 2166 0 VDD
port 8 nsew power bidirectional
rlabel metal1 0 360 4030 456 0 VSS
port 9 nsew ground bidirectional
rlabel metal3 658 0 1058 5344 0 VSS
port 9 nsew ground bidirectional
<< end >>
