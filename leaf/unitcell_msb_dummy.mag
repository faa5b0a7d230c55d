magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 568 1400 3380 1806
<< nmos >>
rect 178 150 208 550
rect 404 150 704 950
rect 762 150 1062 950
rect 1258 150 1288 550
rect 1484 150 1514 550
rect 1710 150 2010 950
rect 2068 150 2368 950
rect 2564 150 2964 950
rect 3022 150 3422 950
rect 3560 608 3644 1008
<< ndiff >>
rect 3560 1054 3644 1066
rect 3560 1020 3585 1054
rect 3619 1020 3644 1054
rect 3560 1008 3644 1020
rect 346 938 404 950
rect 120 538 178 550
rect 120 162 132 538
rect 166 162 178 538
rect 120 150 178 162
rect 208 538 266 550
rect 208 162 220 538
rect 254 162 266 538
rect 208 150 266 162
rect 346 162 358 938
rect 392 162 404 938
rect 346 150 404 162
rect 704 938 762 950
rect 704 162 716 938
rect 750 162 762 938
rect 704 150 762 162
rect 1062 938 1120 950
rect 1062 162 1074 938
rect 1108 162 1120 938
rect 1652 938 1710 950
rect 1062 150 1120 162
rect 1200 538 1258 550
rect 1200 162 1212 538
rect 1246 162 1258 538
rect 1200 150 1258 162
rect 1288 538 1346 550
rect 1288 162 1300 538
rect 1334 162 1346 538
rect 1288 150 1346 162
rect 1426 538 1484 550
rect 1426 162 1438 538
rect 1472 162 1484 538
rect 1426 150 1484 162
rect 1514 538 1572 550
rect 1514 162 1526 538
rect 1560 162 1572 538
rect 1514 150 1572 162
rect 1652 162 1664 938
rect 1698 162 1710 938
rect 1652 150 1710 162
rect 2010 938 2068 950
rect 2010 162 2022 938
rect 2056 162 2068 938
rect 2010 150 2068 162
rect 2368 938 2426 950
rect 2368 162 2380 938
rect 2414 162 2426 938
rect 2368 150 2426 162
rect 2506 938 2564 950
rect 2506 162 2518 938
rect 2552 162 2564 938
rect 2506 150 2564 162
rect 2964 938 3022 950
rect 2964 162 2976 938
rect 3010 162 3022 938
rect 2964 150 3022 162
rect 3422 938 3480 950
rect 3422 162 3434 938
rect 3468 162 3480 938
rect 3560 596 3644 608
rect 3560 562 3585 596
rect 3619 562 3644 596
rect 3560 550 3644 562
rect 3422 150 3480 162
<< ndiffc >>
rect 3585 1020 3619 1054
rect 132 162 166 538
rect 220 162 254 538
rect 358 162 392 938
rect 716 162 750 938
rect 1074 162 1108 938
rect 1212 162 1246 538
rect 1300 162 1334 538
rect 1438 162 1472 538
rect 1526 162 1560 538
rect 1664 162 1698 938
rect 2022 162 2056 938
rect 2380 162 2414 938
rect 2518 162 2552 938
rect 2976 162 3010 938
rect 3434 162 3468 938
rect 3585 562 3619 596
<< psubdiff >>
rect 30 1175 3766 1190
rect 30 1141 60 1175
rect 3736 1141 3766 1175
rect 30 1126 3766 1141
rect 30 69 3766 84
rect 30 35 60 69
rect 3736 35 3766 69
rect 30 26 3766 35
<< nsubdiff >>
rect 604 1757 3344 1770
rect 604 1723 634 1757
rect 3314 1723 3344 1757
rect 604 1710 3344 1723
<< psubdiffcont >>
rect 60 1141 3736 1175
rect 60 35 3736 69
<< nsubdiffcont >>
rect 634 1723 3314 1757
<< poly >>
rect 404 1022 1062 1038
rect 404 988 716 1022
rect 750 988 1062 1022
rect 404 972 1062 988
rect 404 950 704 972
rect 762 950 1062 972
rect 1710 1022 2368 1038
rect 1710 988 2022 1022
rect 2056 988 2368 1022
rect 1710 972 2368 988
rect 1710 950 2010 972
rect 2068 950 2368 972
rect 2564 1022 3422 1038
rect 2564 988 2747 1022
rect 2781 988 3422 1022
rect 2564 972 3422 988
rect 2564 950 2964 972
rect 3022 950 3422 972
rect 166 622 220 638
rect 166 588 176 622
rect 210 588 220 622
rect 166 572 220 588
rect 178 550 208 572
rect 1246 622 1300 638
rect 1246 588 1256 622
rect 1290 588 1300 622
rect 1246 572 1300 588
rect 1472 622 1526 638
rect 1472 588 1482 622
rect 1516 588 1526 622
rect 1472 572 1526 588
rect 1258 550 1288 572
rect 1484 550 1514 572
rect 3534 608 3560 1008
rect 3644 825 3732 1008
rect 3644 791 3682 825
rect 3716 791 3732 825
rect 3644 608 3732 791
rect 178 124 208 150
rect 404 124 704 150
rect 762 124 1062 150
rect 1258 124 1288 150
rect 1484 124 1514 150
rect 1710 124 2010 150
rect 2068 124 2368 150
rect 2564 124 2964 150
rect 3022 124 3422 150
<< polycont >>
rect 716 988 750 1022
rect 2022 988 2056 1022
rect 2747 988 2781 1022
rect 176 588 210 622
rect 1256 588 1290 622
rect 1482 588 1516 622
rect 3682 791 3716 825
<< locali >>
rect 618 1723 634 1757
rect 3314 1723 3330 1757
rect 44 1141 60 1175
rect 3736 1141 3752 1175
rect 700 988 716 1022
rect 750 988 766 1022
rect 2006 988 2022 1022
rect 2056 988 2072 1022
rect 2731 988 2747 1022
rect 2781 988 2797 1022
rect 3569 1020 3585 1054
rect 3619 1020 3635 1054
rect 358 938 392 954
rect 160 588 176 622
rect 210 588 226 622
rect 132 538 166 554
rect 132 146 166 162
rect 220 538 254 554
rect 220 146 254 162
rect 358 146 392 162
rect 716 938 750 954
rect 716 146 750 162
rect 1074 938 1108 954
rect 1664 938 1698 954
rect 1240 588 1256 622
rect 1290 588 1306 622
rect 1466 588 1482 622
rect 1516 588 1532 622
rect 1074 146 1108 162
rect 1212 538 1246 554
rect 1212 146 1246 162
rect 1300 538 1334 554
rect 1300 146 1334 162
rect 1438 538 1472 554
rect 1438 146 1472 162
rect 1526 538 1560 554
rect 1526 146 1560 162
rect 1664 146 1698 162
rect 2022 938 2056 954
rect 2022 146 2056 162
rect 2380 938 2414 954
rect 2380 146 2414 162
rect 2518 938 2552 954
rect 2518 69 2552 162
rect 2976 938 3010 954
rect 2976 146 3010 162
rect 3434 938 3468 954
rect 3666 791 3682 825
rect 3716 791 3732 825
rect 3434 69 3468 162
rect 3569 562 3585 596
rect 3619 562 3635 596
rect 3569 69 3635 562
rect 44 35 60 69
rect 3736 35 3752 69
<< viali >>
rect 634 1723 3314 1757
rect 60 1141 3736 1175
rect 716 988 750 1022
rect 2022 988 2056 1022
rect 2747 988 2781 1022
rect 3585 1020 3619 1054
rect 358 893 392 927
rect 176 588 210 622
rect 132 473 166 507
rect 220 193 254 227
rect 716 302 750 758
rect 1074 893 1108 927
rect 1664 893 1698 927
rect 1256 588 1290 622
rect 1482 588 1516 622
rect 1212 473 1246 507
rect 1300 193 1334 227
rect 1438 193 1472 227
rect 1526 473 1560 507
rect 2022 302 2056 758
rect 2380 893 2414 927
rect 2518 162 2552 938
rect 2976 883 3010 917
rect 2976 193 3010 227
rect 3434 162 3468 938
rect 3682 791 3716 825
rect 60 35 3736 69
<< metal1 >>
rect 0 1757 3796 1806
rect 0 1723 634 1757
rect 3314 1723 3796 1757
rect 0 1710 3796 1723
rect 3673 1652 3725 1658
rect 3673 1594 3725 1600
rect 0 1184 3796 1206
rect 0 1175 167 1184
rect 219 1175 1247 1184
rect 1299 1175 1473 1184
rect 1525 1175 3673 1184
rect 3725 1175 3796 1184
rect 0 1141 60 1175
rect 3736 1141 3796 1175
rect 0 1132 167 1141
rect 219 1132 1247 1141
rect 1299 1132 1473 1141
rect 1525 1132 3673 1141
rect 3725 1132 3796 1141
rect 0 1110 3796 1132
rect 0 96 40 1110
rect 700 1031 2072 1037
rect 700 1022 1360 1031
rect 700 988 716 1022
rect 750 988 1360 1022
rect 700 979 1360 988
rect 1412 1022 2072 1031
rect 1412 988 2022 1022
rect 2056 988 2072 1022
rect 1412 979 2072 988
rect 700 973 2072 979
rect 349 936 401 942
rect 349 878 401 884
rect 1065 936 1117 942
rect 1065 878 1117 884
rect 1655 936 1707 942
rect 1655 878 1707 884
rect 2371 936 2423 942
rect 2371 878 2423 884
rect 2490 938 2580 1110
rect 3579 1054 3625 1066
rect 2738 1031 2790 1037
rect 2738 973 2790 979
rect 2970 1020 3585 1054
rect 3619 1020 3625 1054
rect 710 758 756 770
rect 167 631 219 637
rect 167 573 219 579
rect 123 520 175 526
rect 123 334 175 340
rect 710 302 716 758
rect 750 507 756 758
rect 2016 758 2062 770
rect 1247 631 1299 637
rect 1247 573 1299 579
rect 1473 631 1525 637
rect 1473 573 1525 579
rect 1206 507 1252 519
rect 750 473 1212 507
rect 1246 473 1252 507
rect 750 302 756 473
rect 1206 461 1252 473
rect 1520 507 1566 519
rect 2016 507 2022 758
rect 1520 473 1526 507
rect 1560 473 2022 507
rect 1520 461 1566 473
rect 214 232 260 239
rect 710 232 756 302
rect 2016 302 2022 473
rect 2056 302 2062 758
rect 1294 232 1340 239
rect 214 227 1340 232
rect 1432 227 1478 239
rect 2016 227 2062 302
rect 2404 236 2456 242
rect 214 193 220 227
rect 254 193 1300 227
rect 1334 193 1438 227
rect 1472 193 2404 227
rect 214 172 1340 193
rect 1432 181 1478 193
rect 710 96 756 172
rect 2016 96 2062 193
rect 2404 178 2456 184
rect 2490 162 2518 938
rect 2552 162 2580 938
rect 2970 917 3016 1020
rect 3579 1008 3625 1020
rect 2970 883 2976 917
rect 3010 883 3016 917
rect 2614 236 2666 242
rect 2970 227 3016 883
rect 2666 193 2976 227
rect 3010 193 3016 227
rect 2614 178 2666 184
rect 2970 181 3016 193
rect 3406 938 3496 950
rect 2490 96 2580 162
rect 3406 162 3434 938
rect 3468 162 3496 938
rect 3673 834 3725 840
rect 3673 776 3725 782
rect 3406 96 3496 162
rect 3756 96 3796 1110
rect 0 74 3796 96
rect 0 69 123 74
rect 175 69 1065 74
rect 1117 69 1360 74
rect 1412 69 1655 74
rect 1707 69 2738 74
rect 2790 69 3796 74
rect 0 35 60 69
rect 3736 35 3796 69
rect 0 22 123 35
rect 175 22 1065 35
rect 1117 22 1360 35
rect 1412 22 1655 35
rect 1707 22 2738 35
rect 2790 22 3796 35
rect 0 0 3796 22
<< via1 >>
rect 3673 1600 3725 1652
rect 167 1175 219 1184
rect 1247 1175 1299 1184
rect 1473 1175 1525 1184
rect 3673 1175 3725 1184
rect 167 1141 219 1175
rect 1247 1141 1299 1175
rect 1473 1141 1525 1175
rect 3673 1141 3725 1175
rect 167 1132 219 1141
rect 1247 1132 1299 1141
rect 1473 1132 1525 1141
rect 3673 1132 3725 1141
rect 1360 979 1412 1031
rect 349 927 401 936
rect 349 893 358 927
rect 358 893 392 927
rect 392 893 401 927
rect 349 884 401 893
rect 1065 927 1117 936
rect 1065 893 1074 927
rect 1074 893 1108 927
rect 1108 893 1117 927
rect 1065 884 1117 893
rect 1655 927 1707 936
rect 1655 893 1664 927
rect 1664 893 1698 927
rect 1698 893 1707 927
rect 1655 884 1707 893
rect 2371 927 2423 936
rect 2371 893 2380 927
rect 2380 893 2414 927
rect 2414 893 2423 927
rect 2371 884 2423 893
rect 2738 1022 2790 1031
rect 2738 988 2747 1022
rect 2747 988 2781 1022
rect 2781 988 2790 1022
rect 2738 979 2790 988
rect 167 622 219 631
rect 167 588 176 622
rect 176 588 210 622
rect 210 588 219 622
rect 167 579 219 588
rect 123 507 175 520
rect 123 473 132 507
rect 132 473 166 507
rect 166 473 175 507
rect 123 340 175 473
rect 1247 622 1299 631
rect 1247 588 1256 622
rect 1256 588 1290 622
rect 1290 588 1299 622
rect 1247 579 1299 588
rect 1473 622 1525 631
rect 1473 588 1482 622
rect 1482 588 1516 622
rect 1516 588 1525 622
rect 1473 579 1525 588
rect 2404 184 2456 236
rect 2614 184 2666 236
rect 3673 825 3725 834
rect 3673 791 3682 825
rect 3682 791 3716 825
rect 3716 791 3725 825
rect 3673 782 3725 791
rect 123 69 175 74
rect 1065 69 1117 74
rect 1360 69 1412 74
rect 1655 69 1707 74
rect 2738 69 2790 74
rect 123 35 175 69
rect 1065 35 1117 69
rect 1360 35 1412 69
rect 1655 35 1707 69
rect 2738 35 2790 69
rect 123 22 175 35
rect 1065 22 1117 35
rect 1360 22 1412 35
rect 1655 22 1707 35
rect 2738 22 2790 35
<< metal2 >>
rect 3673 1652 3725 1658
rect 2734 1606 3673 1646
rect 3673 1594 3725 1600
rect 3679 1190 3719 1594
rect 167 1184 219 1190
rect 167 1126 219 1132
rect 1247 1184 1299 1190
rect 1247 1126 1299 1132
rect 1473 1184 1525 1190
rect 1473 1126 1525 1132
rect 3673 1184 3725 1190
rect 3673 1126 3725 1132
rect 173 637 213 1126
rect 349 936 401 942
rect 1065 936 1117 942
rect 401 890 1065 930
rect 349 878 401 884
rect 1065 878 1117 884
rect 167 631 219 637
rect 167 573 219 579
rect 123 520 175 526
rect 123 74 175 340
rect 1071 80 1111 878
rect 1253 637 1293 1126
rect 1360 1031 1412 1037
rect 1360 973 1412 979
rect 1247 631 1299 637
rect 1247 573 1299 579
rect 1366 80 1406 973
rect 1479 637 1519 1126
rect 2738 1031 2790 1037
rect 2738 973 2790 979
rect 1655 936 1707 942
rect 2371 936 2423 942
rect 1707 890 2371 930
rect 1655 878 1707 884
rect 2371 878 2423 884
rect 1473 631 1525 637
rect 1473 573 1525 579
rect 1661 80 1701 878
rect 2404 236 2456 242
rect 2614 236 2666 242
rect 2456 190 2614 230
rect 2404 178 2456 184
rect 2614 178 2666 184
rect 2744 80 2784 973
rect 3679 840 3719 1126
rect 3673 834 3725 840
rect 3673 776 3725 782
rect 123 0 175 22
rect 1065 74 1117 80
rect 1065 16 1117 22
rect 1360 74 1412 80
rect 1360 16 1412 22
rect 1655 74 1707 80
rect 1655 16 1707 22
rect 2738 74 2790 80
rect 2738 16 2790 22
rect 1071 0 1111 16
rect 1366 0 1406 16
rect 1661 0 1701 16
rect 2744 0 2784 16
<< labels >>
rlabel metal1 0 1710 3796 1806 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 0 40 1206 0 VSS
port 2 nsew ground bidirectional
<< end >>
