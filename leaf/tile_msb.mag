magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect 0 2070 4170 2166
rect 3468 1674 3532 1680
rect 3468 1622 3474 1674
rect 3526 1622 3532 1674
rect 3468 1616 3532 1622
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
rect 3474 1622 3526 1674
rect 834 1492 886 1544
rect 964 1492 1016 1544
rect 834 382 886 434
rect 964 382 1016 434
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
rect 823 1546 897 1555
rect 823 1490 832 1546
rect 888 1490 897 1546
rect 823 1481 897 1490
rect 953 1546 1027 1555
rect 953 1490 962 1546
rect 1018 1490 1027 1546
rect 953 1481 1027 1490
rect 1349 1228 1423 1237
rect 1349 1172 1358 1228
rect 1414 1172 1423 1228
rect 1349 1163 1423 1172
rect 3744 1140 3796 1180
rect 2727 788 2801 797
rect 2727 732 2736 788
rect 2792 732 2801 788
rect 2727 723 2801 732
rect 112 538 186 547
rect 112 482 121 538
rect 177 482 186 538
rect 112 448 186 482
rect 112 392 121 448
rect 177 392 186 448
rect 112 383 186 392
rect 823 436 897 445
rect 823 380 832 436
rect 888 380 897 436
rect 823 371 897 380
rect 953 436 1027 445
rect 953 380 962 436
rect 1018 380 1027 436
rect 953 371 1027 380
rect 353 268 427 277
rect 353 212 362 268
rect 418 260 427 268
rect 1071 260 1111 400
rect 418 220 1111 260
rect 418 212 427 220
rect 353 203 427 212
rect 493 128 567 137
rect 493 72 502 128
rect 558 120 567 128
rect 1661 120 1701 400
rect 558 80 1701 120
rect 558 72 567 80
rect 493 63 567 72
<< via2 >>
rect 3232 1958 3288 2014
rect 2022 1802 2078 1858
rect 3472 1674 3528 1676
rect 3472 1622 3474 1674
rect 3474 1622 3526 1674
rect 3526 1622 3528 1674
rect 3472 1620 3528 1622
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
rect 1358 1172 1414 1228
rect 2736 732 2792 788
rect 121 482 177 538
rect 121 392 177 448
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
rect 362 212 418 268
rect 502 72 558 128
<< metal3 >>
rect 80 538 280 5344
rect 80 482 121 538
rect 177 482 280 538
rect 80 448 280 482
rect 80 392 121 448
rect 177 392 280 448
rect 80 0 280 392
rect 360 280 420 5344
rect 350 268 430 280
rect 350 212 362 268
rect 418 212 430 268
rect 350 200 430 212
rect 360 0 420 200
rect 500 140 560 5344
rect 798 1546 1198 5344
rect 3210 2018 3310 2036
rect 3210 1954 3228 2018
rect 3292 1954 3310 2018
rect 3210 1936 3310 1954
rect 798 1490 832 1546
rect 888 1490 962 1546
rect 1018 1490 1198 1546
rect 798 436 1198 1490
rect 2010 1858 2090 1870
rect 2010 1802 2022 1858
rect 2078 1802 2090 1858
rect 1336 1232 1436 1250
rect 1336 1168 1354 1232
rect 1418 1168 1436 1232
rect 1336 1150 1436 1168
rect 2010 1052 2090 1802
rect 2010 988 2018 1052
rect 2082 988 2090 1052
rect 2010 980 2090 988
rect 3460 1676 3540 1688
rect 3460 1620 3472 1676
rect 3528 1620 3540 1676
rect 2714 792 2814 810
rect 2714 728 2732 792
rect 2796 728 2814 792
rect 2714 710 2814 728
rect 3460 572 3540 1620
rect 3460 508 3468 572
rect 3532 508 3540 572
rect 3460 500 3540 508
rect 798 380 832 436
rect 888 380 962 436
rect 1018 380 1198 436
rect 490 128 570 140
rect 490 72 502 128
rect 558 72 570 128
rect 490 60 570 72
rect 500 0 560 60
rect 798 0 1198 380
<< via3 >>
rect 3228 2014 3292 2018
rect 3228 1958 3232 2014
rect 3232 1958 3288 2014
rect 3288 1958 3292 2014
rect 3228 1954 3292 1958
rect 1354 1228 1418 1232
rect 1354 1172 1358 1228
rect 1358 1172 1414 1228
rect 1414 1172 1418 1228
rect 1354 1168 1418 1172
rect 2018 988 2082 1052
rect 2732 788 2796 792
rect 2732 732 2736 788
rect 2736 732 2792 788
rect 2792 732 2796 788
rect 2732 728 2796 732
rect 3468 508 3532 572
<< metal4 >>
rect 3220 2018 3300 2384
rect 3220 1954 3228 2018
rect 3292 1954 3300 2018
rect 3220 1946 3300 1954
rect 0 1232 4170 1240
rect 0 1168 1354 1232
rect 1418 1168 4170 1232
rect 0 1160 4170 1168
rect 0 1052 4170 1060
rect 0 988 2018 1052
rect 2082 988 4170 1052
rect 0 980 4170 988
rect 0 792 4170 800
rect 0 728 2732 792
rect 2796 728 4170 792
rect 0 720 4170 728
rect 0 572 4170 580
rect 0 508 3468 572
rect 3532 508 4170 572
rect 0 500 4170 508
use unitcell_msb  cell0
timestamp 1
transform 1 0 0 0 1 360
box 0 0 3796 1806
use holdcap  ch0 build/mag
timestamp 1
transform 1 0 798 0 1 2264
box 0 0 3372 3080
<< labels >>
rlabel metal2 0 1910 52 1950 0 D
port 1 nsew signal input
rlabel metal2 0 1725 52 1765 0 CAL
port 2 nsew signal input
rlabel metal4 0 980 4170 1060 0 SAMPLE
port 3 nsew signal input
rlabel metal4 0 720 4170 800 0 VBN
port 4 nsew signal input
rlabel metal4 0 1160 4170 1240 0 VCAS
port 5 nsew signal input
rlabel metal2 3744 1140 3796 1180 0 H
port 6 nsew signal bidirectional
rlabel metal4 0 500 4170 580 0 X
port 7 nsew signal bidirectional
rlabel metal3 80 0 280 5344 0 ICAL
port 8 nsew signal bidirectional
rlabel metal3 360 0 420 5344 0 OUTP
port 9 nsew signal output
rlabel metal3 500 0 560 5344 0 OUTN
port 10 nsew signal output
rlabel metal1 0 2070 4170 2166 0 VDD
port 11 nsew power bidirectional
rlabel metal1 0 360 4170 456 0 VSS
port 12 nsew ground bidirectional
rlabel metal3 798 0 1198 5344 0 VSS
port 12 nsew ground bidirectional
<< end >>
