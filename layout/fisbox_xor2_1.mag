magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 2001 2001
<< nwell >>
rect -48 350 2544 834
<< nmos >>
rect 296 164 322 284
rect 398 96 424 284
rect 500 142 526 284
rect 800 142 826 284
rect 902 142 928 284
rect 1106 142 1132 284
rect 1235 224 1261 284
rect 1364 142 1390 284
rect 1568 142 1594 284
rect 1670 142 1696 284
rect 1970 142 1996 284
rect 2072 96 2098 284
rect 2174 164 2200 284
<< pmos >>
rect 194 440 220 660
rect 296 440 322 660
rect 398 596 424 660
rect 1106 544 1132 614
rect 1364 544 1390 614
rect 2072 596 2098 660
rect 2174 440 2200 660
rect 2276 440 2302 660
<< ndiff >>
rect 228 270 296 284
rect 228 238 242 270
rect 274 238 296 270
rect 228 164 296 238
rect 322 270 398 284
rect 322 238 344 270
rect 376 238 398 270
rect 322 164 398 238
rect 352 96 398 164
rect 424 270 500 284
rect 424 238 446 270
rect 478 238 500 270
rect 424 142 500 238
rect 526 270 594 284
rect 526 238 548 270
rect 580 238 594 270
rect 526 142 594 238
rect 424 96 470 142
rect 732 270 800 284
rect 732 238 746 270
rect 778 238 800 270
rect 732 142 800 238
rect 826 270 902 284
rect 826 238 848 270
rect 880 238 902 270
rect 826 142 902 238
rect 928 270 996 284
rect 928 238 950 270
rect 982 238 996 270
rect 928 142 996 238
rect 1038 270 1106 284
rect 1038 238 1052 270
rect 1084 238 1106 270
rect 1038 142 1106 238
rect 1132 270 1235 284
rect 1132 238 1154 270
rect 1186 238 1235 270
rect 1132 224 1235 238
rect 1261 270 1364 284
rect 1261 238 1310 270
rect 1342 238 1364 270
rect 1261 224 1364 238
rect 1132 142 1178 224
rect 1318 142 1364 224
rect 1390 270 1458 284
rect 1390 238 1412 270
rect 1444 238 1458 270
rect 1390 142 1458 238
rect 1500 270 1568 284
rect 1500 238 1514 270
rect 1546 238 1568 270
rect 1500 142 1568 238
rect 1594 270 1670 284
rect 1594 238 1616 270
rect 1648 238 1670 270
rect 1594 142 1670 238
rect 1696 270 1764 284
rect 1696 238 1718 270
rect 1750 238 1764 270
rect 1696 142 1764 238
rect 1902 270 1970 284
rect 1902 238 1916 270
rect 1948 238 1970 270
rect 1902 142 1970 238
rect 1996 270 2072 284
rect 1996 238 2018 270
rect 2050 238 2072 270
rect 1996 142 2072 238
rect 2026 96 2072 142
rect 2098 270 2174 284
rect 2098 238 2120 270
rect 2152 238 2174 270
rect 2098 164 2174 238
rect 2200 270 2268 284
rect 2200 238 2222 270
rect 2254 238 2268 270
rect 2200 164 2268 238
rect 2098 96 2144 164
<< pdiff >>
rect 126 642 194 660
rect 126 610 140 642
rect 172 610 194 642
rect 126 440 194 610
rect 220 642 296 660
rect 220 610 242 642
rect 274 610 296 642
rect 220 440 296 610
rect 322 642 398 660
rect 322 610 344 642
rect 376 610 398 642
rect 322 596 398 610
rect 424 642 492 660
rect 424 610 446 642
rect 478 610 492 642
rect 424 596 492 610
rect 322 440 368 596
rect 1038 596 1106 614
rect 1038 564 1052 596
rect 1084 564 1106 596
rect 1038 544 1106 564
rect 1132 596 1364 614
rect 1132 564 1232 596
rect 1264 564 1364 596
rect 1132 544 1364 564
rect 1390 596 1458 614
rect 2004 642 2072 660
rect 2004 610 2018 642
rect 2050 610 2072 642
rect 1390 564 1412 596
rect 1444 564 1458 596
rect 1390 544 1458 564
rect 2004 596 2072 610
rect 2098 642 2174 660
rect 2098 610 2120 642
rect 2152 610 2174 642
rect 2098 596 2174 610
rect 2128 440 2174 596
rect 2200 642 2276 660
rect 2200 610 2222 642
rect 2254 610 2276 642
rect 2200 440 2276 610
rect 2302 642 2370 660
rect 2302 610 2324 642
rect 2356 610 2370 642
rect 2302 440 2370 610
<< ndiffc >>
rect 242 238 274 270
rect 344 238 376 270
rect 446 238 478 270
rect 548 238 580 270
rect 746 238 778 270
rect 848 238 880 270
rect 950 238 982 270
rect 1052 238 1084 270
rect 1154 238 1186 270
rect 1310 238 1342 270
rect 1412 238 1444 270
rect 1514 238 1546 270
rect 1616 238 1648 270
rect 1718 238 1750 270
rect 1916 238 1948 270
rect 2018 238 2050 270
rect 2120 238 2152 270
rect 2222 238 2254 270
<< pdiffc >>
rect 140 610 172 642
rect 242 610 274 642
rect 344 610 376 642
rect 446 610 478 642
rect 1052 564 1084 596
rect 1232 564 1264 596
rect 2018 610 2050 642
rect 1412 564 1444 596
rect 2120 610 2152 642
rect 2222 610 2254 642
rect 2324 610 2356 642
<< poly >>
rect 194 674 322 700
rect 194 660 220 674
rect 296 660 322 674
rect 398 660 424 696
rect 885 651 945 665
rect 885 619 899 651
rect 931 619 945 651
rect 1551 651 1611 665
rect 885 605 945 619
rect 1106 614 1132 650
rect 1364 614 1390 650
rect 1551 619 1565 651
rect 1597 619 1611 651
rect 1670 651 1738 665
rect 2072 660 2098 696
rect 2174 674 2302 700
rect 2174 660 2200 674
rect 2276 660 2302 674
rect 1670 619 1692 651
rect 1724 619 1738 651
rect 194 404 220 440
rect 296 426 322 440
rect 296 412 362 426
rect 296 380 316 412
rect 348 380 362 412
rect 296 366 362 380
rect 296 284 322 366
rect 398 284 424 596
rect 528 573 588 587
rect 528 546 542 573
rect 500 541 542 546
rect 574 541 588 573
rect 500 520 588 541
rect 783 573 843 587
rect 783 541 797 573
rect 829 541 843 573
rect 783 527 843 541
rect 500 284 526 520
rect 633 495 693 509
rect 633 463 647 495
rect 679 463 693 495
rect 633 449 693 463
rect 296 128 322 164
rect 500 106 526 142
rect 398 70 424 96
rect 650 70 676 449
rect 800 284 826 527
rect 902 284 928 605
rect 1551 605 1611 619
rect 1653 605 1738 619
rect 1106 358 1132 544
rect 1218 502 1278 516
rect 1218 470 1232 502
rect 1264 470 1278 502
rect 1218 456 1278 470
rect 1106 344 1198 358
rect 1106 312 1152 344
rect 1184 312 1198 344
rect 1106 298 1198 312
rect 1106 284 1132 298
rect 1235 284 1261 456
rect 1364 426 1390 544
rect 1298 412 1390 426
rect 1298 380 1312 412
rect 1344 380 1390 412
rect 1298 366 1390 380
rect 1364 284 1390 366
rect 1568 284 1594 605
rect 1653 573 1713 605
rect 1653 541 1667 573
rect 1699 541 1713 573
rect 1653 527 1713 541
rect 1908 573 1968 587
rect 1908 541 1922 573
rect 1954 546 1968 573
rect 1954 541 1996 546
rect 1670 284 1696 527
rect 1908 520 1996 541
rect 1803 495 1863 509
rect 1803 463 1817 495
rect 1849 463 1863 495
rect 1803 449 1863 463
rect 1235 188 1261 224
rect 800 106 826 142
rect 902 106 928 142
rect 1106 106 1132 142
rect 1364 106 1390 142
rect 1568 106 1594 142
rect 1670 106 1696 142
rect 1820 70 1846 449
rect 1970 284 1996 520
rect 2072 284 2098 596
rect 2174 426 2200 440
rect 2134 412 2200 426
rect 2134 380 2148 412
rect 2180 380 2200 412
rect 2276 404 2302 440
rect 2134 366 2200 380
rect 2174 284 2200 366
rect 1970 106 1996 142
rect 2174 128 2200 164
rect 2072 70 2098 96
rect 398 44 2098 70
<< polycont >>
rect 899 619 931 651
rect 1565 619 1597 651
rect 1692 619 1724 651
rect 316 380 348 412
rect 542 541 574 573
rect 797 541 829 573
rect 647 463 679 495
rect 1232 470 1264 502
rect 1152 312 1184 344
rect 1312 380 1344 412
rect 1667 541 1699 573
rect 1922 541 1954 573
rect 1817 463 1849 495
rect 2148 380 2180 412
<< metal1 >>
rect 0 712 2496 800
rect 140 642 172 712
rect 140 600 172 610
rect 242 642 274 652
rect 242 500 274 610
rect 344 642 376 712
rect 872 661 958 662
rect 872 656 895 661
rect 344 600 376 610
rect 446 642 478 652
rect 842 621 895 656
rect 935 656 958 661
rect 935 621 988 656
rect 842 619 899 621
rect 931 619 988 621
rect 842 614 988 619
rect 242 458 384 500
rect 242 270 274 458
rect 316 412 348 422
rect 446 412 478 610
rect 1052 596 1084 606
rect 532 573 688 578
rect 532 541 542 573
rect 574 541 688 573
rect 532 536 688 541
rect 770 577 856 578
rect 770 537 793 577
rect 833 537 856 577
rect 770 536 856 537
rect 514 495 758 500
rect 514 463 647 495
rect 679 463 758 495
rect 514 458 758 463
rect 1052 412 1084 564
rect 1232 596 1264 712
rect 1538 661 1624 662
rect 1538 621 1561 661
rect 1601 621 1624 661
rect 1538 620 1565 621
rect 1555 619 1565 620
rect 1597 620 1624 621
rect 1660 651 1802 656
rect 1597 619 1607 620
rect 1660 619 1692 651
rect 1724 619 1802 651
rect 1660 614 1802 619
rect 2018 642 2050 652
rect 1232 502 1264 564
rect 1412 596 1444 606
rect 1222 470 1232 502
rect 1264 470 1274 502
rect 1412 412 1444 564
rect 1640 577 1726 578
rect 1640 537 1663 577
rect 1703 537 1726 577
rect 1640 536 1726 537
rect 1808 573 1964 578
rect 1808 541 1922 573
rect 1954 541 1964 573
rect 1808 536 1964 541
rect 1738 495 1982 500
rect 1738 463 1817 495
rect 1849 463 1982 495
rect 1738 458 1982 463
rect 2018 412 2050 610
rect 2120 642 2152 712
rect 2120 600 2152 610
rect 2222 642 2254 652
rect 2222 500 2254 610
rect 2324 642 2356 712
rect 2324 600 2356 610
rect 2112 458 2254 500
rect 2148 412 2180 422
rect 348 380 1312 412
rect 1344 380 1354 412
rect 1412 380 2148 412
rect 316 370 348 380
rect 242 228 274 238
rect 344 270 376 280
rect 344 44 376 238
rect 446 270 478 280
rect 446 124 478 238
rect 548 270 580 280
rect 548 192 580 238
rect 733 275 791 298
rect 733 235 742 275
rect 782 235 791 275
rect 733 234 791 235
rect 848 270 880 280
rect 848 192 880 238
rect 548 160 880 192
rect 950 270 982 280
rect 950 192 982 238
rect 1052 270 1084 380
rect 1412 344 1444 380
rect 2148 370 2180 380
rect 1142 312 1152 344
rect 1184 312 1444 344
rect 1052 228 1084 238
rect 1127 275 1213 276
rect 1127 235 1150 275
rect 1190 235 1213 275
rect 1127 234 1213 235
rect 1283 275 1369 276
rect 1283 235 1306 275
rect 1346 235 1369 275
rect 1283 234 1369 235
rect 1412 270 1444 312
rect 1310 192 1342 234
rect 1412 228 1444 238
rect 1501 275 1559 298
rect 1501 235 1510 275
rect 1550 235 1559 275
rect 1501 234 1559 235
rect 1616 270 1648 280
rect 950 160 1342 192
rect 1616 192 1648 238
rect 1705 275 1763 298
rect 1705 235 1714 275
rect 1754 235 1763 275
rect 1705 234 1763 235
rect 1916 270 1948 280
rect 1916 192 1948 238
rect 1616 160 1948 192
rect 2018 270 2050 280
rect 2018 124 2050 238
rect 446 92 2050 124
rect 2120 270 2152 280
rect 2120 44 2152 238
rect 2222 270 2254 458
rect 2222 228 2254 238
rect 0 -44 2496 44
<< via1 >>
rect 895 651 935 661
rect 895 621 899 651
rect 899 621 931 651
rect 931 621 935 651
rect 793 573 833 577
rect 793 541 797 573
rect 797 541 829 573
rect 829 541 833 573
rect 793 537 833 541
rect 1561 651 1601 661
rect 1561 621 1565 651
rect 1565 621 1597 651
rect 1597 621 1601 651
rect 1663 573 1703 577
rect 1663 541 1667 573
rect 1667 541 1699 573
rect 1699 541 1703 573
rect 1663 537 1703 541
rect 742 270 782 275
rect 742 238 746 270
rect 746 238 778 270
rect 778 238 782 270
rect 742 235 782 238
rect 1150 270 1190 275
rect 1150 238 1154 270
rect 1154 238 1186 270
rect 1186 238 1190 270
rect 1150 235 1190 238
rect 1306 270 1346 275
rect 1306 238 1310 270
rect 1310 238 1342 270
rect 1342 238 1346 270
rect 1306 235 1346 238
rect 1510 270 1550 275
rect 1510 238 1514 270
rect 1514 238 1546 270
rect 1546 238 1550 270
rect 1510 235 1550 238
rect 1714 270 1754 275
rect 1714 238 1718 270
rect 1718 238 1750 270
rect 1750 238 1754 270
rect 1714 235 1754 238
<< metal2 >>
rect 885 661 1611 662
rect 885 621 895 661
rect 935 621 1561 661
rect 1601 621 1611 661
rect 885 620 1611 621
rect 783 577 1713 578
rect 783 537 793 577
rect 833 537 1663 577
rect 1703 537 1713 577
rect 783 536 1713 537
rect 1306 326 1754 366
rect 742 275 782 284
rect 742 180 782 235
rect 1150 275 1190 284
rect 1150 180 1190 235
rect 1306 275 1346 326
rect 1306 226 1346 235
rect 1510 275 1550 284
rect 1510 180 1550 235
rect 1714 275 1754 326
rect 1714 226 1754 235
rect 742 140 1550 180
<< labels >>
rlabel metal1 242 458 384 500 0 Q
port 1 nsew signal output
rlabel metal1 2112 458 2254 500 0 Q_N
port 2 nsew signal output
rlabel metal1 532 536 688 578 0 A
port 3 nsew signal input
rlabel metal1 1808 536 1964 578 0 A_N
port 4 nsew signal input
rlabel metal1 842 614 899 656 0 B
port 5 nsew signal input
rlabel metal1 1660 614 1802 656 0 B_N
port 6 nsew signal input
rlabel metal1 514 458 758 500 0 CLK
port 7 nsew signal input
rlabel metal1 0 712 2496 800 0 VDD
port 8 nsew power bidirectional
rlabel metal1 0 -44 2496 44 0 VSS
port 9 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2496 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
