magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 2001 2001
<< nwell >>
rect -48 350 2352 834
<< nmos >>
rect 200 214 226 284
rect 302 96 328 284
rect 404 184 430 284
rect 704 184 730 284
rect 806 184 832 284
rect 1010 142 1036 284
rect 1139 224 1165 284
rect 1268 142 1294 284
rect 1472 184 1498 284
rect 1574 184 1600 284
rect 1874 184 1900 284
rect 1976 96 2002 284
rect 2078 214 2104 284
<< pmos >>
rect 200 510 226 660
rect 302 560 328 660
rect 1010 544 1036 614
rect 1268 544 1294 614
rect 1976 560 2002 660
rect 2078 510 2104 660
<< ndiff >>
rect 132 270 200 284
rect 132 238 146 270
rect 178 238 200 270
rect 132 214 200 238
rect 226 270 302 284
rect 226 238 248 270
rect 280 238 302 270
rect 226 214 302 238
rect 256 96 302 214
rect 328 270 404 284
rect 328 238 350 270
rect 382 238 404 270
rect 328 184 404 238
rect 430 270 498 284
rect 430 238 452 270
rect 484 238 498 270
rect 430 184 498 238
rect 328 96 374 184
rect 636 270 704 284
rect 636 238 650 270
rect 682 238 704 270
rect 636 184 704 238
rect 730 270 806 284
rect 730 238 752 270
rect 784 238 806 270
rect 730 184 806 238
rect 832 270 900 284
rect 832 238 854 270
rect 886 238 900 270
rect 832 184 900 238
rect 942 270 1010 284
rect 942 238 956 270
rect 988 238 1010 270
rect 942 142 1010 238
rect 1036 270 1139 284
rect 1036 238 1058 270
rect 1090 238 1139 270
rect 1036 224 1139 238
rect 1165 270 1268 284
rect 1165 238 1214 270
rect 1246 238 1268 270
rect 1165 224 1268 238
rect 1036 142 1082 224
rect 1222 142 1268 224
rect 1294 270 1362 284
rect 1294 238 1316 270
rect 1348 238 1362 270
rect 1294 142 1362 238
rect 1404 270 1472 284
rect 1404 238 1418 270
rect 1450 238 1472 270
rect 1404 184 1472 238
rect 1498 270 1574 284
rect 1498 238 1520 270
rect 1552 238 1574 270
rect 1498 184 1574 238
rect 1600 270 1668 284
rect 1600 238 1622 270
rect 1654 238 1668 270
rect 1600 184 1668 238
rect 1806 270 1874 284
rect 1806 238 1820 270
rect 1852 238 1874 270
rect 1806 184 1874 238
rect 1900 270 1976 284
rect 1900 238 1922 270
rect 1954 238 1976 270
rect 1900 184 1976 238
rect 1930 96 1976 184
rect 2002 270 2078 284
rect 2002 238 2024 270
rect 2056 238 2078 270
rect 2002 214 2078 238
rect 2104 270 2172 284
rect 2104 238 2126 270
rect 2158 238 2172 270
rect 2104 214 2172 238
rect 2002 96 2048 214
<< pdiff >>
rect 132 642 200 660
rect 132 610 146 642
rect 178 610 200 642
rect 132 510 200 610
rect 226 642 302 660
rect 226 610 248 642
rect 280 610 302 642
rect 226 560 302 610
rect 328 642 396 660
rect 328 610 350 642
rect 382 610 396 642
rect 328 560 396 610
rect 226 510 272 560
rect 942 596 1010 614
rect 942 564 956 596
rect 988 564 1010 596
rect 942 544 1010 564
rect 1036 596 1268 614
rect 1036 564 1136 596
rect 1168 564 1268 596
rect 1036 544 1268 564
rect 1294 596 1362 614
rect 1908 642 1976 660
rect 1908 610 1922 642
rect 1954 610 1976 642
rect 1294 564 1316 596
rect 1348 564 1362 596
rect 1294 544 1362 564
rect 1908 560 1976 610
rect 2002 642 2078 660
rect 2002 610 2024 642
rect 2056 610 2078 642
rect 2002 560 2078 610
rect 2032 510 2078 560
rect 2104 642 2172 660
rect 2104 610 2126 642
rect 2158 610 2172 642
rect 2104 510 2172 610
<< ndiffc >>
rect 146 238 178 270
rect 248 238 280 270
rect 350 238 382 270
rect 452 238 484 270
rect 650 238 682 270
rect 752 238 784 270
rect 854 238 886 270
rect 956 238 988 270
rect 1058 238 1090 270
rect 1214 238 1246 270
rect 1316 238 1348 270
rect 1418 238 1450 270
rect 1520 238 1552 270
rect 1622 238 1654 270
rect 1820 238 1852 270
rect 1922 238 1954 270
rect 2024 238 2056 270
rect 2126 238 2158 270
<< pdiffc >>
rect 146 610 178 642
rect 248 610 280 642
rect 350 610 382 642
rect 956 564 988 596
rect 1136 564 1168 596
rect 1922 610 1954 642
rect 1316 564 1348 596
rect 2024 610 2056 642
rect 2126 610 2158 642
<< poly >>
rect 200 660 226 696
rect 302 660 328 696
rect 789 651 849 665
rect 789 619 803 651
rect 835 619 849 651
rect 1455 651 1515 665
rect 789 605 849 619
rect 1010 614 1036 650
rect 1268 614 1294 650
rect 1455 619 1469 651
rect 1501 619 1515 651
rect 1574 651 1642 665
rect 1976 660 2002 696
rect 2078 660 2104 696
rect 1574 619 1596 651
rect 1628 619 1642 651
rect 432 573 492 587
rect 200 426 226 510
rect 200 412 266 426
rect 200 380 220 412
rect 252 380 266 412
rect 200 366 266 380
rect 200 284 226 366
rect 302 284 328 560
rect 432 546 446 573
rect 404 541 446 546
rect 478 541 492 573
rect 404 520 492 541
rect 687 573 747 587
rect 687 541 701 573
rect 733 541 747 573
rect 687 527 747 541
rect 404 284 430 520
rect 537 495 597 509
rect 537 463 551 495
rect 583 463 597 495
rect 537 449 597 463
rect 200 178 226 214
rect 404 148 430 184
rect 302 70 328 96
rect 554 70 580 449
rect 704 284 730 527
rect 806 284 832 605
rect 1455 605 1515 619
rect 1557 605 1642 619
rect 1010 358 1036 544
rect 1122 502 1182 516
rect 1122 470 1136 502
rect 1168 470 1182 502
rect 1122 456 1182 470
rect 1010 344 1102 358
rect 1010 312 1056 344
rect 1088 312 1102 344
rect 1010 298 1102 312
rect 1010 284 1036 298
rect 1139 284 1165 456
rect 1268 426 1294 544
rect 1202 412 1294 426
rect 1202 380 1216 412
rect 1248 380 1294 412
rect 1202 366 1294 380
rect 1268 284 1294 366
rect 1472 284 1498 605
rect 1557 573 1617 605
rect 1557 541 1571 573
rect 1603 541 1617 573
rect 1557 527 1617 541
rect 1812 573 1872 587
rect 1812 541 1826 573
rect 1858 546 1872 573
rect 1858 541 1900 546
rect 1574 284 1600 527
rect 1812 520 1900 541
rect 1707 495 1767 509
rect 1707 463 1721 495
rect 1753 463 1767 495
rect 1707 449 1767 463
rect 704 148 730 184
rect 806 148 832 184
rect 1139 188 1165 224
rect 1472 148 1498 184
rect 1574 148 1600 184
rect 1010 106 1036 142
rect 1268 106 1294 142
rect 1724 70 1750 449
rect 1874 284 1900 520
rect 1976 284 2002 560
rect 2078 426 2104 510
rect 2038 412 2104 426
rect 2038 380 2052 412
rect 2084 380 2104 412
rect 2038 366 2104 380
rect 2078 284 2104 366
rect 1874 148 1900 184
rect 2078 178 2104 214
rect 1976 70 2002 96
rect 302 44 2002 70
<< polycont >>
rect 803 619 835 651
rect 1469 619 1501 651
rect 1596 619 1628 651
rect 220 380 252 412
rect 446 541 478 573
rect 701 541 733 573
rect 551 463 583 495
rect 1136 470 1168 502
rect 1056 312 1088 344
rect 1216 380 1248 412
rect 1571 541 1603 573
rect 1826 541 1858 573
rect 1721 463 1753 495
rect 2052 380 2084 412
<< metal1 >>
rect 0 712 2304 800
rect 146 642 178 652
rect 146 500 178 610
rect 248 642 280 712
rect 776 661 862 662
rect 776 656 799 661
rect 248 600 280 610
rect 350 642 382 652
rect 746 621 799 656
rect 839 656 862 661
rect 839 621 892 656
rect 746 619 803 621
rect 835 619 892 621
rect 746 614 892 619
rect 146 458 288 500
rect 146 270 178 458
rect 220 412 252 422
rect 350 412 382 610
rect 956 596 988 606
rect 436 573 592 578
rect 436 541 446 573
rect 478 541 592 573
rect 436 536 592 541
rect 674 577 760 578
rect 674 537 697 577
rect 737 537 760 577
rect 674 536 760 537
rect 418 495 662 500
rect 418 463 551 495
rect 583 463 662 495
rect 418 458 662 463
rect 956 412 988 564
rect 1136 596 1168 712
rect 1442 661 1528 662
rect 1442 621 1465 661
rect 1505 621 1528 661
rect 1442 620 1469 621
rect 1459 619 1469 620
rect 1501 620 1528 621
rect 1564 651 1706 656
rect 1501 619 1511 620
rect 1564 619 1596 651
rect 1628 619 1706 651
rect 1564 614 1706 619
rect 1922 642 1954 652
rect 1136 502 1168 564
rect 1316 596 1348 606
rect 1126 470 1136 502
rect 1168 470 1178 502
rect 1316 412 1348 564
rect 1544 577 1630 578
rect 1544 537 1567 577
rect 1607 537 1630 577
rect 1544 536 1630 537
rect 1712 573 1868 578
rect 1712 541 1826 573
rect 1858 541 1868 573
rect 1712 536 1868 541
rect 1642 495 1886 500
rect 1642 463 1721 495
rect 1753 463 1886 495
rect 1642 458 1886 463
rect 1922 412 1954 610
rect 2024 642 2056 712
rect 2024 600 2056 610
rect 2126 642 2158 652
rect 2126 500 2158 610
rect 2016 458 2158 500
rect 2052 412 2084 422
rect 252 380 1216 412
rect 1248 380 1258 412
rect 1316 380 2052 412
rect 220 370 252 380
rect 146 228 178 238
rect 248 270 280 280
rect 248 44 280 238
rect 350 270 382 280
rect 350 124 382 238
rect 452 270 484 280
rect 452 192 484 238
rect 637 275 695 298
rect 637 235 646 275
rect 686 235 695 275
rect 637 234 695 235
rect 752 270 784 280
rect 752 192 784 238
rect 452 160 784 192
rect 854 270 886 280
rect 854 192 886 238
rect 956 270 988 380
rect 1316 344 1348 380
rect 2052 370 2084 380
rect 1046 312 1056 344
rect 1088 312 1348 344
rect 1187 275 1273 276
rect 1048 238 1058 270
rect 1090 238 1100 270
rect 956 228 988 238
rect 1058 192 1090 238
rect 1187 235 1210 275
rect 1250 235 1273 275
rect 1187 234 1273 235
rect 1316 270 1348 312
rect 1316 228 1348 238
rect 1405 275 1463 298
rect 1405 235 1414 275
rect 1454 235 1463 275
rect 1405 234 1463 235
rect 1520 270 1552 280
rect 854 160 1090 192
rect 1520 192 1552 238
rect 1609 275 1667 298
rect 1609 235 1618 275
rect 1658 235 1667 275
rect 1609 234 1667 235
rect 1820 270 1852 280
rect 1820 192 1852 238
rect 1520 160 1852 192
rect 1922 270 1954 280
rect 1922 124 1954 238
rect 350 92 1954 124
rect 2024 270 2056 280
rect 2024 44 2056 238
rect 2126 270 2158 458
rect 2126 228 2158 238
rect 0 -44 2304 44
<< via1 >>
rect 799 651 839 661
rect 799 621 803 651
rect 803 621 835 651
rect 835 621 839 651
rect 697 573 737 577
rect 697 541 701 573
rect 701 541 733 573
rect 733 541 737 573
rect 697 537 737 541
rect 1465 651 1505 661
rect 1465 621 1469 651
rect 1469 621 1501 651
rect 1501 621 1505 651
rect 1567 573 1607 577
rect 1567 541 1571 573
rect 1571 541 1603 573
rect 1603 541 1607 573
rect 1567 537 1607 541
rect 646 270 686 275
rect 646 238 650 270
rect 650 238 682 270
rect 682 238 686 270
rect 646 235 686 238
rect 1210 270 1250 275
rect 1210 238 1214 270
rect 1214 238 1246 270
rect 1246 238 1250 270
rect 1210 235 1250 238
rect 1414 270 1454 275
rect 1414 238 1418 270
rect 1418 238 1450 270
rect 1450 238 1454 270
rect 1414 235 1454 238
rect 1618 270 1658 275
rect 1618 238 1622 270
rect 1622 238 1654 270
rect 1654 238 1658 270
rect 1618 235 1658 238
<< metal2 >>
rect 789 661 1515 662
rect 789 621 799 661
rect 839 621 1465 661
rect 1505 621 1515 661
rect 789 620 1515 621
rect 687 577 1617 578
rect 687 537 697 577
rect 737 537 1567 577
rect 1607 537 1617 577
rect 687 536 1617 537
rect 646 275 686 284
rect 646 180 686 235
rect 1210 275 1250 284
rect 1210 180 1250 235
rect 1414 275 1454 284
rect 1414 180 1454 235
rect 1618 275 1658 284
rect 1618 180 1658 235
rect 646 140 1658 180
<< labels >>
rlabel metal1 146 458 288 500 0 Q
port 1 nsew signal output
rlabel metal1 2016 458 2158 500 0 Q_N
port 2 nsew signal output
rlabel metal1 436 536 592 578 0 A
port 3 nsew signal input
rlabel metal1 1712 536 1868 578 0 A_N
port 4 nsew signal input
rlabel metal1 746 614 803 656 0 B
port 5 nsew signal input
rlabel metal1 1564 614 1706 656 0 B_N
port 6 nsew signal input
rlabel metal1 418 458 662 500 0 CLK
port 7 nsew signal input
rlabel metal1 0 712 2304 800 0 VDD
port 8 nsew power bidirectional
rlabel metal1 0 -44 2304 44 0 VSS
port 9 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2304 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
