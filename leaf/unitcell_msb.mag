magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 568 1400 3380 1806
<< nmos >>
rect 814 1246 844 1330
rect 994 1246 1024 1330
rect 1174 1246 1204 1330
rect 1454 1246 1484 1330
rect 1634 1246 1664 1330
rect 1914 1246 1944 1330
rect 2094 1246 2124 1330
rect 2274 1246 2304 1330
rect 2629 1246 2659 1330
rect 2809 1246 2839 1330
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
<< pmos >>
rect 814 1449 844 1617
rect 994 1449 1024 1617
rect 1174 1449 1204 1617
rect 1454 1449 1484 1617
rect 1634 1449 1664 1617
rect 1914 1449 1944 1617
rect 2094 1449 2124 1617
rect 2274 1449 2304 1617
rect 2989 1449 3019 1649
rect 3169 1449 3199 1649
<< ndiff >>
rect 664 1318 814 1330
rect 664 1258 722 1318
rect 756 1258 814 1318
rect 664 1246 814 1258
rect 844 1318 994 1330
rect 844 1258 902 1318
rect 936 1258 994 1318
rect 844 1246 994 1258
rect 1024 1318 1174 1330
rect 1024 1258 1082 1318
rect 1116 1258 1174 1318
rect 1024 1246 1174 1258
rect 1204 1318 1454 1330
rect 1204 1258 1312 1318
rect 1346 1258 1454 1318
rect 1204 1246 1454 1258
rect 1484 1318 1634 1330
rect 1484 1258 1542 1318
rect 1576 1258 1634 1318
rect 1484 1246 1634 1258
rect 1664 1318 1762 1330
rect 1664 1258 1716 1318
rect 1750 1258 1762 1318
rect 1664 1246 1762 1258
rect 1816 1318 1914 1330
rect 1816 1258 1828 1318
rect 1862 1258 1914 1318
rect 1816 1246 1914 1258
rect 1944 1246 2094 1330
rect 2124 1318 2274 1330
rect 2124 1258 2182 1318
rect 2216 1258 2274 1318
rect 2124 1246 2274 1258
rect 2304 1318 2454 1330
rect 2304 1258 2362 1318
rect 2396 1258 2454 1318
rect 2304 1246 2454 1258
rect 2525 1318 2629 1330
rect 2525 1258 2537 1318
rect 2571 1258 2629 1318
rect 2525 1246 2629 1258
rect 2659 1318 2809 1330
rect 2659 1258 2717 1318
rect 2751 1258 2809 1318
rect 2659 1246 2809 1258
rect 2839 1318 2943 1330
rect 2839 1258 2897 1318
rect 2931 1258 2943 1318
rect 2839 1246 2943 1258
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
<< pdiff >>
rect 664 1605 814 1617
rect 664 1461 722 1605
rect 756 1461 814 1605
rect 664 1449 814 1461
rect 844 1605 994 1617
rect 844 1461 902 1605
rect 936 1461 994 1605
rect 844 1449 994 1461
rect 1024 1449 1174 1617
rect 1204 1605 1302 1617
rect 1204 1461 1256 1605
rect 1290 1461 1302 1605
rect 1204 1449 1302 1461
rect 1356 1605 1454 1617
rect 1356 1461 1368 1605
rect 1402 1461 1454 1605
rect 1356 1449 1454 1461
rect 1484 1449 1634 1617
rect 1664 1605 1914 1617
rect 1664 1461 1772 1605
rect 1806 1461 1914 1605
rect 1664 1449 1914 1461
rect 1944 1605 2094 1617
rect 1944 1461 2002 1605
rect 2036 1461 2094 1605
rect 1944 1449 2094 1461
rect 2124 1605 2274 1617
rect 2124 1461 2182 1605
rect 2216 1461 2274 1605
rect 2124 1449 2274 1461
rect 2304 1605 2454 1617
rect 2304 1461 2362 1605
rect 2396 1461 2454 1605
rect 2304 1449 2454 1461
rect 2885 1570 2989 1649
rect 2885 1461 2897 1570
rect 2931 1461 2989 1570
rect 2885 1449 2989 1461
rect 3019 1637 3169 1649
rect 3019 1461 3077 1637
rect 3111 1461 3169 1637
rect 3019 1449 3169 1461
rect 3199 1570 3303 1649
rect 3199 1461 3257 1570
rect 3291 1461 3303 1570
rect 3199 1449 3303 1461
<< ndiffc >>
rect 722 1258 756 1318
rect 902 1258 936 1318
rect 1082 1258 1116 1318
rect 1312 1258 1346 1318
rect 1542 1258 1576 1318
rect 1716 1258 1750 1318
rect 1828 1258 1862 1318
rect 2182 1258 2216 1318
rect 2362 1258 2396 1318
rect 2537 1258 2571 1318
rect 2717 1258 2751 1318
rect 2897 1258 2931 1318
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
<< pdiffc >>
rect 722 1461 756 1605
rect 902 1461 936 1605
rect 1256 1461 1290 1605
rect 1368 1461 1402 1605
rect 1772 1461 1806 1605
rect 2002 1461 2036 1605
rect 2182 1461 2216 1605
rect 2362 1461 2396 1605
rect 2897 1461 2931 1570
rect 3077 1461 3111 1637
rect 3257 1461 3291 1570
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
rect 2989 1649 3019 1675
rect 3169 1649 3199 1675
rect 814 1617 844 1643
rect 994 1617 1024 1643
rect 1174 1617 1204 1643
rect 1454 1617 1484 1643
rect 1634 1617 1664 1643
rect 1914 1617 1944 1643
rect 2094 1617 2124 1643
rect 2274 1617 2304 1643
rect 814 1418 844 1449
rect 994 1418 1024 1449
rect 1174 1418 1204 1449
rect 1454 1418 1484 1449
rect 1634 1418 1664 1449
rect 1914 1418 1944 1449
rect 2094 1418 2124 1449
rect 2274 1418 2304 1449
rect 2989 1418 3019 1449
rect 802 1402 856 1418
rect 802 1368 812 1402
rect 846 1368 856 1402
rect 802 1352 856 1368
rect 982 1402 1036 1418
rect 982 1368 992 1402
rect 1026 1368 1036 1402
rect 982 1352 1036 1368
rect 1162 1402 1216 1418
rect 1162 1368 1172 1402
rect 1206 1368 1216 1402
rect 1162 1352 1216 1368
rect 1442 1402 1496 1418
rect 1442 1368 1452 1402
rect 1486 1368 1496 1402
rect 1442 1352 1496 1368
rect 1622 1402 1676 1418
rect 1622 1368 1632 1402
rect 1666 1368 1676 1402
rect 1622 1352 1676 1368
rect 1902 1402 1956 1418
rect 1902 1368 1912 1402
rect 1946 1368 1956 1402
rect 1902 1352 1956 1368
rect 2082 1402 2136 1418
rect 2082 1368 2092 1402
rect 2126 1368 2136 1402
rect 2082 1352 2136 1368
rect 2262 1402 2316 1418
rect 2262 1368 2272 1402
rect 2306 1368 2316 1402
rect 2262 1352 2316 1368
rect 2617 1402 2671 1418
rect 2617 1368 2627 1402
rect 2661 1382 2671 1402
rect 2977 1402 3031 1418
rect 2661 1368 2839 1382
rect 2617 1352 2839 1368
rect 2977 1368 2987 1402
rect 3021 1382 3031 1402
rect 3169 1382 3199 1449
rect 3021 1368 3199 1382
rect 2977 1352 3199 1368
rect 814 1330 844 1352
rect 994 1330 1024 1352
rect 1174 1330 1204 1352
rect 1454 1330 1484 1352
rect 1634 1330 1664 1352
rect 1914 1330 1944 1352
rect 2094 1330 2124 1352
rect 2274 1330 2304 1352
rect 2629 1330 2659 1352
rect 2809 1330 2839 1352
rect 814 1220 844 1246
rect 994 1220 1024 1246
rect 1174 1220 1204 1246
rect 1454 1220 1484 1246
rect 1634 1220 1664 1246
rect 1914 1220 1944 1246
rect 2094 1220 2124 1246
rect 2274 1220 2304 1246
rect 2629 1220 2659 1246
rect 2809 1220 2839 1246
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
rect 812 1368 846 1402
rect 992 1368 1026 1402
rect 1172 1368 1206 1402
rect 1452 1368 1486 1402
rect 1632 1368 1666 1402
rect 1912 1368 1946 1402
rect 2092 1368 2126 1402
rect 2272 1368 2306 1402
rect 2627 1368 2661 1402
rect 2987 1368 3021 1402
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
rect 722 1605 756 1621
rect 722 1318 756 1461
rect 902 1605 936 1723
rect 902 1445 936 1461
rect 1256 1605 1290 1621
rect 1256 1445 1290 1461
rect 1368 1605 1402 1621
rect 1368 1445 1402 1461
rect 1772 1605 1806 1723
rect 1772 1445 1806 1461
rect 2002 1605 2036 1621
rect 2002 1445 2036 1461
rect 2182 1605 2216 1723
rect 2717 1643 2751 1653
rect 2182 1445 2216 1461
rect 2362 1605 2396 1621
rect 2362 1402 2396 1461
rect 796 1368 812 1402
rect 846 1368 862 1402
rect 976 1368 992 1402
rect 1026 1368 1042 1402
rect 1156 1368 1172 1402
rect 1206 1368 1222 1402
rect 1436 1368 1452 1402
rect 1486 1368 1502 1402
rect 1616 1368 1632 1402
rect 1666 1368 1682 1402
rect 1896 1368 1912 1402
rect 1946 1368 1962 1402
rect 2076 1368 2092 1402
rect 2126 1368 2142 1402
rect 2256 1368 2272 1402
rect 2306 1368 2322 1402
rect 2362 1368 2627 1402
rect 2661 1368 2677 1402
rect 722 1242 756 1258
rect 902 1318 936 1334
rect 902 1175 936 1258
rect 1082 1318 1116 1334
rect 1082 1242 1116 1258
rect 1312 1318 1346 1334
rect 1312 1175 1346 1258
rect 1542 1318 1576 1334
rect 1542 1242 1576 1258
rect 1716 1318 1750 1334
rect 1716 1175 1750 1258
rect 1828 1318 1862 1334
rect 1828 1242 1862 1258
rect 2182 1318 2216 1334
rect 2182 1175 2216 1258
rect 2362 1318 2396 1368
rect 2362 1242 2396 1258
rect 2537 1318 2571 1334
rect 2537 1242 2571 1258
rect 2717 1318 2751 1609
rect 3077 1643 3111 1653
rect 2717 1242 2751 1258
rect 2897 1570 2931 1586
rect 2897 1318 2931 1461
rect 3077 1445 3111 1461
rect 3257 1570 3291 1586
rect 2971 1368 2987 1402
rect 3021 1368 3037 1402
rect 2897 1242 2931 1258
rect 3257 1305 3291 1461
rect 3257 1254 3291 1271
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
rect 1256 1503 1290 1537
rect 1368 1503 1402 1537
rect 2002 1533 2036 1567
rect 2717 1609 2751 1643
rect 812 1368 846 1402
rect 992 1368 1026 1402
rect 1172 1368 1206 1402
rect 1452 1368 1486 1402
rect 1632 1368 1666 1402
rect 1912 1368 1946 1402
rect 2092 1368 2126 1402
rect 2272 1368 2306 1402
rect 722 1271 756 1305
rect 1082 1271 1116 1305
rect 1542 1271 1576 1305
rect 1828 1271 1862 1305
rect 2537 1271 2571 1305
rect 3077 1637 3111 1643
rect 3077 1609 3111 1637
rect 2987 1368 3021 1402
rect 2897 1271 2931 1305
rect 3257 1271 3291 1305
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
rect 2708 1652 2760 1658
rect 803 1596 855 1602
rect 1623 1596 1675 1602
rect 803 1402 855 1544
rect 1250 1537 1296 1549
rect 1250 1503 1256 1537
rect 1290 1503 1296 1537
rect 1250 1491 1296 1503
rect 1362 1537 1408 1549
rect 1362 1503 1368 1537
rect 1402 1503 1408 1537
rect 1362 1491 1408 1503
rect 2708 1594 2760 1600
rect 3068 1652 3120 1658
rect 3068 1594 3120 1600
rect 3673 1652 3725 1658
rect 3673 1594 3725 1600
rect 1996 1567 2042 1579
rect 803 1368 812 1402
rect 846 1368 855 1402
rect 803 1353 855 1368
rect 986 1402 1032 1414
rect 986 1368 992 1402
rect 1026 1368 1032 1402
rect 986 1356 1032 1368
rect 1163 1411 1215 1417
rect 716 1305 762 1317
rect 992 1305 1026 1356
rect 1163 1353 1215 1359
rect 716 1271 722 1305
rect 756 1271 1026 1305
rect 1076 1305 1122 1317
rect 1256 1305 1290 1491
rect 1076 1271 1082 1305
rect 1116 1300 1290 1305
rect 1368 1305 1402 1491
rect 1443 1411 1495 1417
rect 1443 1353 1495 1359
rect 1623 1402 1675 1544
rect 1623 1368 1632 1402
rect 1666 1368 1675 1402
rect 1623 1353 1675 1368
rect 1828 1533 2002 1567
rect 2036 1533 2306 1567
rect 1828 1317 1862 1533
rect 1996 1521 2042 1533
rect 2083 1496 2135 1502
rect 1903 1411 1955 1417
rect 1903 1353 1955 1359
rect 2083 1402 2135 1444
rect 2272 1414 2306 1533
rect 2083 1368 2092 1402
rect 2126 1368 2135 1402
rect 2083 1353 2135 1368
rect 2266 1402 3027 1414
rect 2266 1368 2272 1402
rect 2306 1368 2987 1402
rect 3021 1368 3027 1402
rect 2266 1356 3027 1368
rect 1473 1305 1582 1317
rect 1116 1294 1299 1300
rect 1116 1271 1247 1294
rect 716 1259 762 1271
rect 1076 1259 1122 1271
rect 1368 1294 1542 1305
rect 1368 1271 1473 1294
rect 1247 1236 1299 1242
rect 1525 1271 1542 1294
rect 1576 1271 1582 1305
rect 1525 1242 1582 1271
rect 1822 1305 1868 1317
rect 1822 1271 1828 1305
rect 1862 1271 1868 1305
rect 1822 1259 1868 1271
rect 2531 1305 2577 1317
rect 2891 1305 2937 1317
rect 3251 1305 3297 1317
rect 2531 1271 2537 1305
rect 2571 1271 2897 1305
rect 2931 1271 3257 1305
rect 3291 1271 3796 1305
rect 2531 1259 2577 1271
rect 2891 1259 2937 1271
rect 3251 1259 3297 1271
rect 1473 1236 1582 1242
rect 0 1175 3796 1206
rect 0 1141 60 1175
rect 3736 1141 3796 1175
rect 0 1110 3796 1141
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
rect 710 290 756 302
rect 2016 302 2022 473
rect 2056 302 2062 758
rect 2016 290 2062 302
rect 214 232 260 239
rect 1294 232 1340 239
rect 214 227 1340 232
rect 1432 227 1478 239
rect 2404 236 2456 242
rect 214 193 220 227
rect 254 193 1300 227
rect 1334 193 1438 227
rect 1472 193 2404 227
rect 214 172 1340 193
rect 1432 181 1478 193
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
rect 0 69 3796 96
rect 0 35 60 69
rect 3736 35 3796 69
rect 0 0 3796 35
<< via1 >>
rect 2708 1643 2760 1652
rect 2708 1609 2717 1643
rect 2717 1609 2751 1643
rect 2751 1609 2760 1643
rect 803 1544 855 1596
rect 1623 1544 1675 1596
rect 2708 1600 2760 1609
rect 3068 1643 3120 1652
rect 3068 1609 3077 1643
rect 3077 1609 3111 1643
rect 3111 1609 3120 1643
rect 3068 1600 3120 1609
rect 3673 1600 3725 1652
rect 1163 1402 1215 1411
rect 1163 1368 1172 1402
rect 1172 1368 1206 1402
rect 1206 1368 1215 1402
rect 1163 1359 1215 1368
rect 1443 1402 1495 1411
rect 1443 1368 1452 1402
rect 1452 1368 1486 1402
rect 1486 1368 1495 1402
rect 1443 1359 1495 1368
rect 2083 1444 2135 1496
rect 1903 1402 1955 1411
rect 1903 1368 1912 1402
rect 1912 1368 1946 1402
rect 1946 1368 1955 1402
rect 1903 1359 1955 1368
rect 1247 1242 1299 1294
rect 1473 1242 1525 1294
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
<< metal2 >>
rect 2708 1652 2760 1658
rect 803 1596 855 1602
rect 0 1550 803 1590
rect 1623 1596 1675 1602
rect 855 1550 1623 1590
rect 803 1538 855 1544
rect 3068 1652 3120 1658
rect 2760 1606 3068 1646
rect 2708 1594 2760 1600
rect 3673 1652 3725 1658
rect 3120 1606 3673 1646
rect 3068 1594 3120 1600
rect 3673 1594 3725 1600
rect 1623 1538 1675 1544
rect 2083 1496 2135 1502
rect 0 1450 2083 1490
rect 2083 1438 2135 1444
rect 1163 1411 1215 1417
rect 0 1365 1163 1405
rect 173 637 213 1365
rect 1443 1411 1495 1417
rect 1215 1365 1443 1405
rect 1163 1353 1215 1359
rect 1903 1411 1955 1417
rect 1495 1365 1903 1405
rect 1443 1353 1495 1359
rect 1903 1353 1955 1359
rect 1247 1294 1299 1300
rect 1247 1236 1299 1242
rect 1473 1294 1525 1300
rect 1473 1236 1525 1242
rect 349 936 401 942
rect 1065 936 1117 942
rect 401 890 1065 930
rect 349 878 401 884
rect 1065 878 1117 884
rect 167 631 219 637
rect 167 573 219 579
rect 123 520 175 526
rect 123 0 175 340
rect 1071 0 1111 878
rect 1253 637 1293 1236
rect 1360 1031 1412 1037
rect 1360 973 1412 979
rect 1247 631 1299 637
rect 1247 573 1299 579
rect 1366 0 1406 973
rect 1479 637 1519 1236
rect 2738 1031 2790 1037
rect 2738 973 2790 979
rect 1655 936 1707 942
rect 2371 936 2423 942
rect 1707 890 2371 930
rect 1655 878 1707 884
rect 2371 878 2423 884
rect 1473 631 1525 637
rect 1473 573 1525 579
rect 1661 0 1701 878
rect 2404 236 2456 242
rect 2614 236 2666 242
rect 2456 190 2614 230
rect 2404 178 2456 184
rect 2614 178 2666 184
rect 2744 0 2784 973
rect 3679 840 3719 1594
rect 3673 834 3725 840
rect 3725 782 3796 820
rect 3673 780 3796 782
rect 3673 776 3725 780
<< labels >>
rlabel metal2 0 1550 52 1590 0 D
port 1 nsew signal input
rlabel metal2 0 1365 52 1405 0 CAL
port 2 nsew signal input
rlabel metal2 0 1450 52 1490 0 SAMPLE
port 3 nsew signal input
rlabel metal2 2744 0 2784 40 0 VBN
port 4 nsew signal input
rlabel metal2 1366 0 1406 40 0 VCAS
port 5 nsew signal input
rlabel metal2 3744 780 3796 820 0 H
port 6 nsew signal bidirectional
rlabel metal1 3744 1271 3796 1305 0 X
port 7 nsew signal bidirectional
rlabel metal2 129 0 169 40 0 ICAL
port 8 nsew signal bidirectional
rlabel metal2 1071 0 1111 40 0 OUTP
port 9 nsew signal output
rlabel metal2 1661 0 1701 40 0 OUTN
port 10 nsew signal output
rlabel metal1 0 1710 3796 1806 0 VDD
port 11 nsew power bidirectional
rlabel metal1 0 0 3796 96 0 VSS
port 12 nsew ground bidirectional
rlabel metal1 900 193 940 227 0 N3
rlabel metal1 713 470 753 510 0 N4
rlabel metal1 2019 470 2059 510 0 N5
<< end >>
