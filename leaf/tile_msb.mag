magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect 0 2070 4030 2166
rect 3468 1674 3532 1680
rect 3468 1622 3474 1674
rect 3526 1622 3532 1674
rect 3468 1616 3532 1622
rect 0 1544 4030 1566
rect 0 1492 706 1544
rect 758 1492 4030 1544
rect 0 1470 4030 1492
rect 0 434 4030 456
rect 0 382 706 434
rect 758 382 4030 434
rect 0 360 4030 382
<< via1 >>
rect 3474 1622 3526 1674
rect 706 1492 758 1544
rect 706 382 758 434
<< metal2 >>
rect 3223 2014 3297 2023
rect 3223 1958 3232 2014
rect 3288 1958 3297 2014
rect 0 1910 52 1950
rect 3223 1949 3297 1958
rect 2013 1858 2087 1867
rect 2013 1802 2022 1858
rect 2078 1802 2087 1858
rect 2013 1793 2087 1802
rect 0 1725 52 1765
rect 3463 1676 3537 1685
rect 3463 1620 3472 1676
rect 3528 1620 3537 1676
rect 3463 1611 3537 1620
rect 695 1546 769 1555
rect 695 1490 704 1546
rect 760 1490 769 1546
rect 695 1481 769 1490
rect 1349 1228 1423 1237
rect 1349 1172 1358 1228
rect 1414 1172 1423 1228
rect 1349 1163 1423 1172
rect 3744 1140 3796 1180
rect 2727 788 2801 797
rect 2727 732 2736 788
rect 2792 732 2801 788
rect 2727 723 2801 732
rect 695 436 769 445
rect 129 317 169 400
rect 695 380 704 436
rect 760 380 769 436
rect 695 371 769 380
rect 73 308 169 317
rect 73 252 82 308
rect 138 252 169 308
rect 73 243 169 252
rect 213 208 287 217
rect 213 152 222 208
rect 278 200 287 208
rect 1071 200 1111 400
rect 278 160 1111 200
rect 278 152 287 160
rect 213 143 287 152
rect 353 108 427 117
rect 353 52 362 108
rect 418 100 427 108
rect 1661 100 1701 400
rect 418 60 1701 100
rect 418 52 427 60
rect 353 43 427 52
<< via2 >>
rect 3232 1958 3288 2014
rect 2022 1802 2078 1858
rect 3472 1674 3528 1676
rect 3472 1622 3474 1674
rect 3474 1622 3526 1674
rect 3526 1622 3528 1674
rect 3472 1620 3528 1622
rect 704 1544 760 1546
rect 704 1492 706 1544
rect 706 1492 758 1544
rect 758 1492 760 1544
rect 704 1490 760 1492
rect 1358 1172 1414 1228
rect 2736 732 2792 788
rect 704 434 760 436
rect 704 382 706 434
rect 706 382 758 434
rect 758 382 760 434
rect 704 380 760 382
rect 82 252 138 308
rect 222 152 278 208
rect 362 52 418 108
<< metal3 >>
rect 80 320 140 5344
rect 70 308 150 320
rect 70 252 82 308
rect 138 252 150 308
rect 70 240 150 252
rect 80 0 140 240
rect 220 220 280 5344
rect 210 208 290 220
rect 210 152 222 208
rect 278 152 290 208
rect 210 140 290 152
rect 220 0 280 140
rect 360 120 420 5344
rect 658 1546 1058 5344
rect 3210 2018 3310 2036
rect 3210 1954 3228 2018
rect 3292 1954 3310 2018
rect 3210 1936 3310 1954
rect 2000 1862 2100 1880
rect 2000 1798 2018 1862
rect 2082 1798 2100 1862
rect 2000 1780 2100 1798
rect 3450 1680 3550 1698
rect 3450 1616 3468 1680
rect 3532 1616 3550 1680
rect 3450 1598 3550 1616
rect 658 1490 704 1546
rect 760 1490 1058 1546
rect 658 436 1058 1490
rect 1336 1232 1436 1250
rect 1336 1168 1354 1232
rect 1418 1168 1436 1232
rect 1336 1150 1436 1168
rect 2714 792 2814 810
rect 2714 728 2732 792
rect 2796 728 2814 792
rect 2714 710 2814 728
rect 658 380 704 436
rect 760 380 1058 436
rect 350 108 430 120
rect 350 52 362 108
rect 418 52 430 108
rect 350 40 430 52
rect 360 0 420 40
rect 658 0 1058 380
<< via3 >>
rect 3228 2014 3292 2018
rect 3228 1958 3232 2014
rect 3232 1958 3288 2014
rect 3288 1958 3292 2014
rect 3228 1954 3292 1958
rect 2018 1858 2082 1862
rect 2018 1802 2022 1858
rect 2022 1802 2078 1858
rect 2078 1802 2082 1858
rect 2018 1798 2082 1802
rect 3468 1676 3532 1680
rect 3468 1620 3472 1676
rect 3472 1620 3528 1676
rect 3528 1620 3532 1676
rect 3468 1616 3532 1620
rect 1354 1228 1418 1232
rect 1354 1172 1358 1228
rect 1358 1172 1414 1228
rect 1414 1172 1418 1228
rect 1354 1168 1418 1172
rect 2732 788 2796 792
rect 2732 732 2736 788
rect 2736 732 2792 788
rect 2792 732 2796 788
rect 2732 728 2796 732
<< metal4 >>
rect 3220 2018 3300 2384
rect 3220 1954 3228 2018
rect 3292 1954 3300 2018
rect 3220 1946 3300 1954
rect 0 1862 4030 1870
rect 0 1798 2018 1862
rect 2082 1798 4030 1862
rect 0 1790 4030 1798
rect 0 1680 4030 1688
rect 0 1616 3468 1680
rect 3532 1616 4030 1680
rect 0 1608 4030 1616
rect 0 1232 4030 1240
rect 0 1168 1354 1232
rect 1418 1168 4030 1232
rect 0 1160 4030 1168
rect 0 792 4030 800
rect 0 728 2732 792
rect 2796 728 4030 792
rect 0 720 4030 728
use unitcell_msb  cell0
timestamp 1
transform 1 0 0 0 1 360
box 0 0 3796 1806
use holdcap  ch0 build/mag
timestamp 1797754532
transform 1 0 658 0 1 2264
box 0 0 3372 3080
<< labels >>
rlabel metal2 0 1910 52 1950 0 D
port 1 nsew signal input
rlabel metal2 0 1725 52 1765 0 CAL
port 2 nsew signal input
rlabel metal4 0 1790 4030 1870 0 SAMPLE
port 3 nsew signal input
rlabel metal4 0 720 4030 800 0 VBN
port 4 nsew signal input
rlabel metal4 0 1160 4030 1240 0 VCAS
port 5 nsew signal input
rlabel metal2 3744 1140 3796 1180 0 H
port 6 nsew signal bidirectional
rlabel metal4 0 1608 4030 1688 0 X
port 7 nsew signal bidirectional
rlabel metal3 80 0 140 5344 0 ICAL
port 8 nsew signal bidirectional
rlabel metal3 220 0 280 5344 0 OUTP
port 9 nsew signal output
rlabel metal3 360 0 420 5344 0 OUTN
port 10 nsew signal output
rlabel metal1 0 2070 4030 2166 0 VDD
port 11 nsew power bidirectional
rlabel metal1 0 360 4030 456 0 VSS
port 12 nsew ground bidirectional
rlabel metal3 658 0 1058 5344 0 VSS
port 12 nsew ground bidirectional
<< end >>
