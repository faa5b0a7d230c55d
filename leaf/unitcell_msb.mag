magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 80 1400 2500 1806
<< nmos >>
rect 326 1246 356 1330
rect 506 1246 536 1330
rect 686 1246 716 1330
rect 966 1246 996 1330
rect 1146 1246 1176 1330
rect 1426 1246 1456 1330
rect 1606 1246 1636 1330
rect 1786 1246 1816 1330
rect 2141 1246 2171 1330
rect 178 150 278 950
rect 474 150 574 950
rect 770 150 800 550
rect 996 150 1026 550
rect 1222 150 1252 550
rect 1448 150 1848 950
rect 1906 150 2306 950
rect 2444 208 2528 1008
<< pmos >>
rect 326 1449 356 1617
rect 506 1449 536 1617
rect 686 1449 716 1617
rect 966 1449 996 1617
rect 1146 1449 1176 1617
rect 1426 1449 1456 1617
rect 1606 1449 1636 1617
rect 1786 1449 1816 1617
rect 2321 1449 2351 1649
<< ndiff >>
rect 176 1318 326 1330
rect 176 1258 234 1318
rect 268 1258 326 1318
rect 176 1246 326 1258
rect 356 1318 506 1330
rect 356 1258 414 1318
rect 448 1258 506 1318
rect 356 1246 506 1258
rect 536 1318 686 1330
rect 536 1258 594 1318
rect 628 1258 686 1318
rect 536 1246 686 1258
rect 716 1318 966 1330
rect 716 1258 824 1318
rect 858 1258 966 1318
rect 716 1246 966 1258
rect 996 1318 1146 1330
rect 996 1258 1054 1318
rect 1088 1258 1146 1318
rect 996 1246 1146 1258
rect 1176 1318 1274 1330
rect 1176 1258 1228 1318
rect 1262 1258 1274 1318
rect 1176 1246 1274 1258
rect 1328 1318 1426 1330
rect 1328 1258 1340 1318
rect 1374 1258 1426 1318
rect 1328 1246 1426 1258
rect 1456 1246 1606 1330
rect 1636 1318 1786 1330
rect 1636 1258 1694 1318
rect 1728 1258 1786 1318
rect 1636 1246 1786 1258
rect 1816 1318 1966 1330
rect 1816 1258 1874 1318
rect 1908 1258 1966 1318
rect 1816 1246 1966 1258
rect 2037 1318 2141 1330
rect 2037 1258 2049 1318
rect 2083 1258 2141 1318
rect 2037 1246 2141 1258
rect 2171 1318 2275 1330
rect 2171 1258 2229 1318
rect 2263 1258 2275 1318
rect 2171 1246 2275 1258
rect 2444 1054 2528 1066
rect 2444 1020 2469 1054
rect 2503 1020 2528 1054
rect 2444 1008 2528 1020
rect 120 938 178 950
rect 120 162 132 938
rect 166 162 178 938
rect 120 150 178 162
rect 278 938 336 950
rect 278 162 290 938
rect 324 162 336 938
rect 278 150 336 162
rect 416 938 474 950
rect 416 162 428 938
rect 462 162 474 938
rect 416 150 474 162
rect 574 938 632 950
rect 574 162 586 938
rect 620 162 632 938
rect 1390 938 1448 950
rect 574 150 632 162
rect 712 538 770 550
rect 712 162 724 538
rect 758 162 770 538
rect 712 150 770 162
rect 800 538 858 550
rect 800 162 812 538
rect 846 162 858 538
rect 800 150 858 162
rect 938 538 996 550
rect 938 162 950 538
rect 984 162 996 538
rect 938 150 996 162
rect 1026 538 1084 550
rect 1026 162 1038 538
rect 1072 162 1084 538
rect 1026 150 1084 162
rect 1164 538 1222 550
rect 1164 162 1176 538
rect 1210 162 1222 538
rect 1164 150 1222 162
rect 1252 538 1310 550
rect 1252 162 1264 538
rect 1298 162 1310 538
rect 1252 150 1310 162
rect 1390 162 1402 938
rect 1436 162 1448 938
rect 1390 150 1448 162
rect 1848 938 1906 950
rect 1848 162 1860 938
rect 1894 162 1906 938
rect 1848 150 1906 162
rect 2306 938 2364 950
rect 2306 162 2318 938
rect 2352 162 2364 938
rect 2306 150 2364 162
rect 2444 196 2528 208
rect 2444 162 2469 196
rect 2503 162 2528 196
rect 2444 150 2528 162
<< pdiff >>
rect 2217 1637 2321 1649
rect 176 1605 326 1617
rect 176 1461 234 1605
rect 268 1461 326 1605
rect 176 1449 326 1461
rect 356 1605 506 1617
rect 356 1461 414 1605
rect 448 1461 506 1605
rect 356 1449 506 1461
rect 536 1449 686 1617
rect 716 1605 814 1617
rect 716 1461 768 1605
rect 802 1461 814 1605
rect 716 1449 814 1461
rect 868 1605 966 1617
rect 868 1461 880 1605
rect 914 1461 966 1605
rect 868 1449 966 1461
rect 996 1449 1146 1617
rect 1176 1605 1426 1617
rect 1176 1461 1284 1605
rect 1318 1461 1426 1605
rect 1176 1449 1426 1461
rect 1456 1605 1606 1617
rect 1456 1461 1514 1605
rect 1548 1461 1606 1605
rect 1456 1449 1606 1461
rect 1636 1605 1786 1617
rect 1636 1461 1694 1605
rect 1728 1461 1786 1605
rect 1636 1449 1786 1461
rect 1816 1605 1966 1617
rect 1816 1461 1874 1605
rect 1908 1461 1966 1605
rect 1816 1449 1966 1461
rect 2217 1461 2229 1637
rect 2263 1461 2321 1637
rect 2217 1449 2321 1461
rect 2351 1637 2455 1649
rect 2351 1461 2409 1637
rect 2443 1461 2455 1637
rect 2351 1449 2455 1461
<< ndiffc >>
rect 234 1258 268 1318
rect 414 1258 448 1318
rect 594 1258 628 1318
rect 824 1258 858 1318
rect 1054 1258 1088 1318
rect 1228 1258 1262 1318
rect 1340 1258 1374 1318
rect 1694 1258 1728 1318
rect 1874 1258 1908 1318
rect 2049 1258 2083 1318
rect 2229 1258 2263 1318
rect 2469 1020 2503 1054
rect 132 162 166 938
rect 290 162 324 938
rect 428 162 462 938
rect 586 162 620 938
rect 724 162 758 538
rect 812 162 846 538
rect 950 162 984 538
rect 1038 162 1072 538
rect 1176 162 1210 538
rect 1264 162 1298 538
rect 1402 162 1436 938
rect 1860 162 1894 938
rect 2318 162 2352 938
rect 2469 162 2503 196
<< pdiffc >>
rect 234 1461 268 1605
rect 414 1461 448 1605
rect 768 1461 802 1605
rect 880 1461 914 1605
rect 1284 1461 1318 1605
rect 1514 1461 1548 1605
rect 1694 1461 1728 1605
rect 1874 1461 1908 1605
rect 2229 1461 2263 1637
rect 2409 1461 2443 1637
<< psubdiff >>
rect 30 1175 2650 1190
rect 30 1141 60 1175
rect 2620 1141 2650 1175
rect 30 1126 2650 1141
rect 30 69 2650 84
rect 30 35 60 69
rect 2620 35 2650 69
rect 30 26 2650 35
<< nsubdiff >>
rect 116 1757 2464 1770
rect 116 1723 146 1757
rect 2434 1723 2464 1757
rect 116 1710 2464 1723
<< psubdiffcont >>
rect 60 1141 2620 1175
rect 60 35 2620 69
<< nsubdiffcont >>
rect 146 1723 2434 1757
<< poly >>
rect 2321 1649 2351 1675
rect 326 1617 356 1643
rect 506 1617 536 1643
rect 686 1617 716 1643
rect 966 1617 996 1643
rect 1146 1617 1176 1643
rect 1426 1617 1456 1643
rect 1606 1617 1636 1643
rect 1786 1617 1816 1643
rect 326 1418 356 1449
rect 506 1418 536 1449
rect 686 1418 716 1449
rect 966 1418 996 1449
rect 1146 1418 1176 1449
rect 1426 1418 1456 1449
rect 1606 1418 1636 1449
rect 1786 1418 1816 1449
rect 2321 1418 2351 1449
rect 314 1402 368 1418
rect 314 1368 324 1402
rect 358 1368 368 1402
rect 314 1352 368 1368
rect 494 1402 548 1418
rect 494 1368 504 1402
rect 538 1368 548 1402
rect 494 1352 548 1368
rect 674 1402 728 1418
rect 674 1368 684 1402
rect 718 1368 728 1402
rect 674 1352 728 1368
rect 954 1402 1008 1418
rect 954 1368 964 1402
rect 998 1368 1008 1402
rect 954 1352 1008 1368
rect 1134 1402 1188 1418
rect 1134 1368 1144 1402
rect 1178 1368 1188 1402
rect 1134 1352 1188 1368
rect 1414 1402 1468 1418
rect 1414 1368 1424 1402
rect 1458 1368 1468 1402
rect 1414 1352 1468 1368
rect 1594 1402 1648 1418
rect 1594 1368 1604 1402
rect 1638 1368 1648 1402
rect 1594 1352 1648 1368
rect 1774 1402 1828 1418
rect 1774 1368 1784 1402
rect 1818 1368 1828 1402
rect 1774 1352 1828 1368
rect 2129 1402 2183 1418
rect 2129 1368 2139 1402
rect 2173 1368 2183 1402
rect 2129 1352 2183 1368
rect 2309 1402 2363 1418
rect 2309 1368 2319 1402
rect 2353 1368 2363 1402
rect 2309 1352 2363 1368
rect 326 1330 356 1352
rect 506 1330 536 1352
rect 686 1330 716 1352
rect 966 1330 996 1352
rect 1146 1330 1176 1352
rect 1426 1330 1456 1352
rect 1606 1330 1636 1352
rect 1786 1330 1816 1352
rect 2141 1330 2171 1352
rect 326 1220 356 1246
rect 506 1220 536 1246
rect 686 1220 716 1246
rect 966 1220 996 1246
rect 1146 1220 1176 1246
rect 1426 1220 1456 1246
rect 1606 1220 1636 1246
rect 1786 1220 1816 1246
rect 2141 1220 2171 1246
rect 178 1022 278 1038
rect 178 988 211 1022
rect 245 988 278 1022
rect 178 950 278 988
rect 474 1022 574 1038
rect 474 988 507 1022
rect 541 988 574 1022
rect 474 950 574 988
rect 1448 1022 2306 1038
rect 1448 988 1631 1022
rect 1665 988 2306 1022
rect 1448 972 2306 988
rect 1448 950 1848 972
rect 1906 950 2306 972
rect 758 622 812 638
rect 758 588 768 622
rect 802 588 812 622
rect 758 572 812 588
rect 984 622 1038 638
rect 984 588 994 622
rect 1028 588 1038 622
rect 984 572 1038 588
rect 1210 622 1264 638
rect 1210 588 1220 622
rect 1254 588 1264 622
rect 1210 572 1264 588
rect 770 550 800 572
rect 996 550 1026 572
rect 1222 550 1252 572
rect 2418 208 2444 1008
rect 2528 624 2616 1008
rect 2528 590 2566 624
rect 2600 590 2616 624
rect 2528 208 2616 590
rect 178 124 278 150
rect 474 124 574 150
rect 770 124 800 150
rect 996 124 1026 150
rect 1222 124 1252 150
rect 1448 124 1848 150
rect 1906 124 2306 150
<< polycont >>
rect 324 1368 358 1402
rect 504 1368 538 1402
rect 684 1368 718 1402
rect 964 1368 998 1402
rect 1144 1368 1178 1402
rect 1424 1368 1458 1402
rect 1604 1368 1638 1402
rect 1784 1368 1818 1402
rect 2139 1368 2173 1402
rect 2319 1368 2353 1402
rect 211 988 245 1022
rect 507 988 541 1022
rect 1631 988 1665 1022
rect 768 588 802 622
rect 994 588 1028 622
rect 1220 588 1254 622
rect 2566 590 2600 624
<< locali >>
rect 130 1723 146 1757
rect 2434 1723 2450 1757
rect 234 1605 268 1621
rect 234 1318 268 1461
rect 414 1605 448 1723
rect 414 1445 448 1461
rect 768 1605 802 1621
rect 768 1445 802 1461
rect 880 1605 914 1621
rect 880 1445 914 1461
rect 1284 1605 1318 1723
rect 1284 1445 1318 1461
rect 1514 1605 1548 1621
rect 1514 1445 1548 1461
rect 1694 1605 1728 1723
rect 2229 1643 2263 1653
rect 1694 1445 1728 1461
rect 1874 1605 1908 1621
rect 1874 1402 1908 1461
rect 308 1368 324 1402
rect 358 1368 374 1402
rect 488 1368 504 1402
rect 538 1368 554 1402
rect 668 1368 684 1402
rect 718 1368 734 1402
rect 948 1368 964 1402
rect 998 1368 1014 1402
rect 1128 1368 1144 1402
rect 1178 1368 1194 1402
rect 1408 1368 1424 1402
rect 1458 1368 1474 1402
rect 1588 1368 1604 1402
rect 1638 1368 1654 1402
rect 1768 1368 1784 1402
rect 1818 1368 1834 1402
rect 1874 1368 2139 1402
rect 2173 1368 2189 1402
rect 234 1242 268 1258
rect 414 1318 448 1334
rect 414 1175 448 1258
rect 594 1318 628 1334
rect 594 1242 628 1258
rect 824 1318 858 1334
rect 824 1175 858 1258
rect 1054 1318 1088 1334
rect 1054 1242 1088 1258
rect 1228 1318 1262 1334
rect 1228 1175 1262 1258
rect 1340 1318 1374 1334
rect 1340 1242 1374 1258
rect 1694 1318 1728 1334
rect 1694 1175 1728 1258
rect 1874 1318 1908 1368
rect 1874 1242 1908 1258
rect 2049 1318 2083 1334
rect 2049 1242 2083 1258
rect 2229 1318 2263 1461
rect 2409 1637 2443 1653
rect 2409 1445 2443 1461
rect 2303 1368 2319 1402
rect 2353 1368 2369 1402
rect 2229 1242 2263 1258
rect 44 1141 60 1175
rect 2620 1141 2636 1175
rect 195 988 211 1022
rect 245 988 261 1022
rect 491 988 507 1022
rect 541 988 557 1022
rect 1615 988 1631 1022
rect 1665 988 1681 1022
rect 2453 1020 2469 1054
rect 2503 1020 2519 1054
rect 132 938 166 954
rect 132 146 166 162
rect 290 938 324 954
rect 290 146 324 162
rect 428 938 462 954
rect 428 146 462 162
rect 586 938 620 954
rect 1402 938 1436 954
rect 752 588 768 622
rect 802 588 818 622
rect 978 588 994 622
rect 1028 588 1044 622
rect 1204 588 1220 622
rect 1254 588 1270 622
rect 586 146 620 162
rect 724 538 758 554
rect 724 146 758 162
rect 812 538 846 554
rect 812 146 846 162
rect 950 538 984 554
rect 950 146 984 162
rect 1038 538 1072 554
rect 1038 146 1072 162
rect 1176 538 1210 554
rect 1176 146 1210 162
rect 1264 538 1298 554
rect 1264 146 1298 162
rect 1402 69 1436 162
rect 1860 938 1894 954
rect 1860 146 1894 162
rect 2318 938 2352 954
rect 2550 590 2566 624
rect 2600 590 2616 624
rect 2318 69 2352 162
rect 2453 162 2469 196
rect 2503 162 2519 196
rect 2453 69 2519 162
rect 44 35 60 69
rect 2620 35 2636 69
<< viali >>
rect 146 1723 2434 1757
rect 768 1503 802 1537
rect 880 1503 914 1537
rect 1514 1533 1548 1567
rect 2229 1637 2263 1643
rect 2229 1609 2263 1637
rect 324 1368 358 1402
rect 504 1368 538 1402
rect 684 1368 718 1402
rect 964 1368 998 1402
rect 1144 1368 1178 1402
rect 1424 1368 1458 1402
rect 1604 1368 1638 1402
rect 1784 1368 1818 1402
rect 234 1271 268 1305
rect 594 1271 628 1305
rect 1054 1271 1088 1305
rect 1340 1271 1374 1305
rect 2049 1271 2083 1305
rect 2409 1503 2443 1537
rect 2319 1368 2353 1402
rect 60 1141 2620 1175
rect 211 988 245 1022
rect 507 988 541 1022
rect 1631 988 1665 1022
rect 2469 1020 2503 1054
rect 132 203 166 237
rect 290 203 324 237
rect 428 323 462 357
rect 768 588 802 622
rect 994 588 1028 622
rect 1220 588 1254 622
rect 586 323 620 357
rect 724 203 758 237
rect 812 443 846 477
rect 950 323 984 357
rect 1038 443 1072 477
rect 1176 203 1210 237
rect 1264 443 1298 477
rect 1402 162 1436 374
rect 1860 883 1894 917
rect 1860 443 1894 477
rect 2318 162 2352 938
rect 2566 590 2600 624
rect 60 35 2620 69
<< metal1 >>
rect 0 1757 2680 1806
rect 0 1723 146 1757
rect 2434 1723 2680 1757
rect 0 1710 2680 1723
rect 2557 1655 2609 1658
rect 2223 1652 2609 1655
rect 2223 1643 2557 1652
rect 2223 1609 2229 1643
rect 2263 1609 2557 1643
rect 315 1596 367 1602
rect 1135 1596 1187 1602
rect 2223 1600 2557 1609
rect 2223 1597 2609 1600
rect 315 1402 367 1544
rect 762 1537 808 1549
rect 762 1503 768 1537
rect 802 1503 808 1537
rect 762 1491 808 1503
rect 874 1537 920 1549
rect 874 1503 880 1537
rect 914 1503 920 1537
rect 874 1491 920 1503
rect 2557 1594 2609 1597
rect 1508 1567 1554 1579
rect 315 1368 324 1402
rect 358 1368 367 1402
rect 315 1353 367 1368
rect 498 1402 544 1414
rect 498 1368 504 1402
rect 538 1368 544 1402
rect 498 1356 544 1368
rect 675 1411 727 1417
rect 228 1305 274 1317
rect 504 1305 538 1356
rect 675 1353 727 1359
rect 228 1271 234 1305
rect 268 1271 538 1305
rect 588 1305 634 1317
rect 768 1305 802 1491
rect 588 1271 594 1305
rect 628 1300 802 1305
rect 880 1305 914 1491
rect 955 1411 1007 1417
rect 955 1353 1007 1359
rect 1135 1402 1187 1544
rect 1135 1368 1144 1402
rect 1178 1368 1187 1402
rect 1135 1353 1187 1368
rect 1340 1533 1514 1567
rect 1548 1533 2353 1567
rect 1340 1317 1374 1533
rect 1508 1521 1554 1533
rect 1595 1496 1647 1502
rect 1415 1411 1467 1417
rect 1415 1353 1467 1359
rect 1595 1402 1647 1444
rect 1784 1414 1818 1533
rect 2319 1414 2353 1533
rect 2403 1537 2449 1549
rect 2403 1503 2409 1537
rect 2443 1503 2449 1537
rect 2403 1491 2449 1503
rect 1595 1368 1604 1402
rect 1638 1368 1647 1402
rect 1595 1353 1647 1368
rect 1778 1402 1824 1414
rect 1778 1368 1784 1402
rect 1818 1368 1824 1402
rect 1778 1356 1824 1368
rect 2313 1402 2359 1414
rect 2313 1368 2319 1402
rect 2353 1368 2359 1402
rect 2313 1356 2359 1368
rect 985 1305 1094 1317
rect 628 1294 811 1300
rect 628 1271 759 1294
rect 228 1259 274 1271
rect 588 1259 634 1271
rect 880 1294 1054 1305
rect 880 1271 985 1294
rect 759 1236 811 1242
rect 1037 1271 1054 1294
rect 1088 1271 1094 1305
rect 1037 1242 1094 1271
rect 1334 1305 1380 1317
rect 1334 1271 1340 1305
rect 1374 1271 1380 1305
rect 1334 1259 1380 1271
rect 2043 1305 2089 1317
rect 2409 1305 2443 1491
rect 2043 1271 2049 1305
rect 2083 1271 2680 1305
rect 2043 1259 2089 1271
rect 985 1236 1094 1242
rect 0 1175 2680 1206
rect 0 1141 60 1175
rect 2620 1141 2680 1175
rect 0 1110 2680 1141
rect 0 96 40 1110
rect 2463 1054 2509 1066
rect 202 1031 550 1037
rect 254 1022 550 1031
rect 254 988 507 1022
rect 541 988 550 1022
rect 254 979 550 988
rect 202 973 550 979
rect 1622 1031 1674 1037
rect 1622 973 1674 979
rect 1860 1020 2469 1054
rect 2503 1020 2509 1054
rect 1860 929 1894 1020
rect 2463 1008 2509 1020
rect 2312 938 2358 950
rect 1854 917 1900 929
rect 1854 883 1860 917
rect 1894 883 1900 917
rect 1854 871 1900 883
rect 759 631 811 637
rect 759 573 811 579
rect 985 631 1037 637
rect 985 573 1037 579
rect 1211 631 1263 637
rect 1211 573 1263 579
rect 806 477 1900 489
rect 806 443 812 477
rect 846 443 1038 477
rect 1072 443 1264 477
rect 1298 443 1860 477
rect 1894 443 1900 477
rect 806 431 1900 443
rect 1396 374 1442 400
rect 419 366 471 372
rect 419 308 471 314
rect 580 357 990 369
rect 580 323 586 357
rect 620 323 950 357
rect 984 323 990 357
rect 580 311 990 323
rect 123 246 175 252
rect 123 188 175 194
rect 284 237 764 249
rect 284 203 290 237
rect 324 203 724 237
rect 758 203 764 237
rect 284 191 764 203
rect 1167 246 1219 252
rect 1167 188 1219 194
rect 1396 162 1402 374
rect 1436 162 1442 374
rect 1396 96 1442 162
rect 2312 162 2318 938
rect 2352 162 2358 938
rect 2557 633 2609 639
rect 2557 575 2609 581
rect 2312 96 2358 162
rect 2640 96 2680 1110
rect 0 69 2680 96
rect 0 35 60 69
rect 2620 35 2680 69
rect 0 0 2680 35
<< via1 >>
rect 315 1544 367 1596
rect 2557 1600 2609 1652
rect 1135 1544 1187 1596
rect 675 1402 727 1411
rect 675 1368 684 1402
rect 684 1368 718 1402
rect 718 1368 727 1402
rect 675 1359 727 1368
rect 955 1402 1007 1411
rect 955 1368 964 1402
rect 964 1368 998 1402
rect 998 1368 1007 1402
rect 955 1359 1007 1368
rect 1595 1444 1647 1496
rect 1415 1402 1467 1411
rect 1415 1368 1424 1402
rect 1424 1368 1458 1402
rect 1458 1368 1467 1402
rect 1415 1359 1467 1368
rect 759 1242 811 1294
rect 985 1242 1037 1294
rect 202 1022 254 1031
rect 202 988 211 1022
rect 211 988 245 1022
rect 245 988 254 1022
rect 202 979 254 988
rect 1622 1022 1674 1031
rect 1622 988 1631 1022
rect 1631 988 1665 1022
rect 1665 988 1674 1022
rect 1622 979 1674 988
rect 759 622 811 631
rect 759 588 768 622
rect 768 588 802 622
rect 802 588 811 622
rect 759 579 811 588
rect 985 622 1037 631
rect 985 588 994 622
rect 994 588 1028 622
rect 1028 588 1037 622
rect 985 579 1037 588
rect 1211 622 1263 631
rect 1211 588 1220 622
rect 1220 588 1254 622
rect 1254 588 1263 622
rect 1211 579 1263 588
rect 419 357 471 366
rect 419 323 428 357
rect 428 323 462 357
rect 462 323 471 357
rect 419 314 471 323
rect 123 237 175 246
rect 123 203 132 237
rect 132 203 166 237
rect 166 203 175 237
rect 123 194 175 203
rect 1167 237 1219 246
rect 1167 203 1176 237
rect 1176 203 1210 237
rect 1210 203 1219 237
rect 1167 194 1219 203
rect 2557 624 2609 633
rect 2557 590 2566 624
rect 2566 590 2600 624
rect 2600 590 2609 624
rect 2557 581 2609 590
<< metal2 >>
rect 2557 1652 2609 1658
rect 315 1596 367 1602
rect 0 1550 315 1590
rect 1135 1596 1187 1602
rect 367 1550 1135 1590
rect 315 1538 367 1544
rect 2557 1594 2609 1600
rect 1135 1538 1187 1544
rect 1595 1496 1647 1502
rect 0 1450 1595 1490
rect 1595 1438 1647 1444
rect 675 1411 727 1417
rect 0 1365 675 1405
rect 955 1411 1007 1417
rect 727 1365 955 1405
rect 675 1353 727 1359
rect 1415 1411 1467 1417
rect 1007 1365 1415 1405
rect 955 1353 1007 1359
rect 759 1294 811 1300
rect 759 1236 811 1242
rect 985 1294 1037 1300
rect 985 1236 1037 1242
rect 202 1031 254 1037
rect 202 973 254 979
rect 123 246 175 252
rect 123 188 175 194
rect 129 0 169 188
rect 208 0 248 973
rect 765 637 805 1236
rect 991 637 1031 1236
rect 1217 637 1257 1365
rect 1415 1353 1467 1359
rect 1622 1031 1674 1037
rect 1622 973 1674 979
rect 759 631 811 637
rect 759 573 811 579
rect 985 631 1037 637
rect 985 573 1037 579
rect 1211 631 1263 637
rect 1211 573 1263 579
rect 419 366 471 372
rect 419 308 471 314
rect 425 0 465 308
rect 1167 246 1219 252
rect 1167 188 1219 194
rect 1173 0 1213 188
rect 1628 0 1668 973
rect 2563 820 2603 1594
rect 2563 780 2680 820
rect 2563 639 2603 780
rect 2557 633 2609 639
rect 2557 575 2609 581
<< labels >>
rlabel metal2 0 1550 52 1590 0 D
port 1 nsew signal input
rlabel metal2 0 1365 52 1405 0 CAL
port 2 nsew signal input
rlabel metal2 0 1450 52 1490 0 SAMPLE
port 3 nsew signal input
rlabel metal2 1628 0 1668 40 0 VBN
port 4 nsew signal input
rlabel metal2 208 0 248 40 0 VCAS
port 5 nsew signal input
rlabel metal2 2628 780 2680 820 0 H
port 6 nsew signal bidirectional
rlabel metal1 2628 1271 2680 1305 0 X
port 7 nsew signal bidirectional
rlabel metal2 1173 0 1213 40 0 ICAL
port 8 nsew signal bidirectional
rlabel metal2 129 0 169 40 0 OUTP
port 9 nsew signal output
rlabel metal2 425 0 465 40 0 OUTN
port 10 nsew signal output
rlabel metal1 0 1710 2680 1806 0 VDD
port 11 nsew power bidirectional
rlabel metal1 0 0 2680 96 0 VSS
port 12 nsew ground bidirectional
rlabel metal1 1500 431 1540 489 0 N3
<< end >>
