magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 2001 2001
<< nwell >>
rect -48 350 2448 834
<< nmos >>
rect 110 214 136 284
rect 314 184 340 284
rect 416 184 442 284
rect 518 184 544 284
rect 620 184 646 284
rect 1058 184 1084 284
rect 1187 184 1213 284
rect 1316 184 1342 284
rect 1754 184 1780 284
rect 1856 184 1882 284
rect 2060 96 2086 284
rect 2162 96 2188 284
rect 2264 214 2290 284
<< pmos >>
rect 842 510 868 660
rect 950 560 976 660
rect 1058 590 1084 660
rect 1316 590 1342 660
rect 1424 560 1450 660
rect 1532 510 1558 660
<< ndiff >>
rect 42 270 110 284
rect 42 238 56 270
rect 88 238 110 270
rect 42 214 110 238
rect 136 270 204 284
rect 136 238 158 270
rect 190 238 204 270
rect 136 214 204 238
rect 246 270 314 284
rect 246 238 260 270
rect 292 238 314 270
rect 246 184 314 238
rect 340 270 416 284
rect 340 238 362 270
rect 394 238 416 270
rect 340 184 416 238
rect 442 270 518 284
rect 442 238 464 270
rect 496 238 518 270
rect 442 184 518 238
rect 544 270 620 284
rect 544 238 566 270
rect 598 238 620 270
rect 544 184 620 238
rect 646 270 714 284
rect 646 238 668 270
rect 700 238 714 270
rect 646 184 714 238
rect 990 270 1058 284
rect 990 238 1004 270
rect 1036 238 1058 270
rect 990 184 1058 238
rect 1084 270 1187 284
rect 1084 238 1106 270
rect 1138 238 1187 270
rect 1084 184 1187 238
rect 1213 270 1316 284
rect 1213 238 1262 270
rect 1294 238 1316 270
rect 1213 184 1316 238
rect 1342 270 1410 284
rect 1342 238 1364 270
rect 1396 238 1410 270
rect 1342 184 1410 238
rect 1686 270 1754 284
rect 1686 238 1700 270
rect 1732 238 1754 270
rect 1686 184 1754 238
rect 1780 270 1856 284
rect 1780 238 1802 270
rect 1834 238 1856 270
rect 1780 184 1856 238
rect 1882 270 1950 284
rect 1882 238 1904 270
rect 1936 238 1950 270
rect 1882 184 1950 238
rect 1992 270 2060 284
rect 1992 238 2006 270
rect 2038 238 2060 270
rect 1992 96 2060 238
rect 2086 270 2162 284
rect 2086 238 2108 270
rect 2140 238 2162 270
rect 2086 96 2162 238
rect 2188 270 2264 284
rect 2188 238 2210 270
rect 2242 238 2264 270
rect 2188 214 2264 238
rect 2290 270 2358 284
rect 2290 238 2312 270
rect 2344 238 2358 270
rect 2290 214 2358 238
rect 2188 96 2234 214
<< pdiff >>
rect 774 642 842 660
rect 774 610 788 642
rect 820 610 842 642
rect 774 510 842 610
rect 868 642 950 660
rect 868 610 890 642
rect 922 610 950 642
rect 868 560 950 610
rect 976 642 1058 660
rect 976 610 1004 642
rect 1036 610 1058 642
rect 976 590 1058 610
rect 1084 642 1316 660
rect 1084 610 1184 642
rect 1216 610 1316 642
rect 1084 590 1316 610
rect 1342 642 1424 660
rect 1342 610 1364 642
rect 1396 610 1424 642
rect 1342 590 1424 610
rect 976 560 1028 590
rect 868 510 914 560
rect 1372 560 1424 590
rect 1450 642 1532 660
rect 1450 610 1478 642
rect 1510 610 1532 642
rect 1450 560 1532 610
rect 1486 510 1532 560
rect 1558 642 1626 660
rect 1558 610 1580 642
rect 1612 610 1626 642
rect 1558 510 1626 610
<< ndiffc >>
rect 56 238 88 270
rect 158 238 190 270
rect 260 238 292 270
rect 362 238 394 270
rect 464 238 496 270
rect 566 238 598 270
rect 668 238 700 270
rect 1004 238 1036 270
rect 1106 238 1138 270
rect 1262 238 1294 270
rect 1364 238 1396 270
rect 1700 238 1732 270
rect 1802 238 1834 270
rect 1904 238 1936 270
rect 2006 238 2038 270
rect 2108 238 2140 270
rect 2210 238 2242 270
rect 2312 238 2344 270
<< pdiffc >>
rect 788 610 820 642
rect 890 610 922 642
rect 1004 610 1036 642
rect 1184 610 1216 642
rect 1364 610 1396 642
rect 1478 610 1510 642
rect 1580 610 1612 642
<< poly >>
rect 842 660 868 696
rect 950 660 976 696
rect 1058 660 1084 696
rect 1316 660 1342 696
rect 1424 660 1450 696
rect 1532 660 1558 696
rect 297 495 357 509
rect 297 463 311 495
rect 343 463 357 495
rect 297 449 357 463
rect 501 495 561 509
rect 501 463 515 495
rect 547 463 561 495
rect 501 449 561 463
rect 603 495 663 509
rect 603 463 617 495
rect 649 463 663 495
rect 603 449 663 463
rect 110 412 186 426
rect 110 380 140 412
rect 172 380 186 412
rect 110 366 186 380
rect 110 284 136 366
rect 314 284 340 449
rect 416 284 442 320
rect 518 284 544 449
rect 620 284 646 449
rect 842 426 868 510
rect 825 412 885 426
rect 825 380 839 412
rect 871 380 885 412
rect 825 366 885 380
rect 110 178 136 214
rect 314 148 340 184
rect 416 70 442 184
rect 518 148 544 184
rect 620 70 646 184
rect 416 44 646 70
rect 950 70 976 560
rect 1058 358 1084 590
rect 1170 530 1230 544
rect 1170 498 1184 530
rect 1216 498 1230 530
rect 1170 484 1230 498
rect 1058 344 1150 358
rect 1058 312 1104 344
rect 1136 312 1150 344
rect 1058 298 1150 312
rect 1058 284 1084 298
rect 1187 284 1213 484
rect 1316 426 1342 590
rect 1250 412 1342 426
rect 1250 380 1264 412
rect 1296 380 1342 412
rect 1250 366 1342 380
rect 1316 284 1342 366
rect 1058 148 1084 184
rect 1187 148 1213 184
rect 1316 148 1342 184
rect 1424 70 1450 560
rect 1532 426 1558 510
rect 1737 495 1797 509
rect 1737 463 1751 495
rect 1783 463 1797 495
rect 1737 449 1797 463
rect 1839 495 1899 509
rect 1839 463 1853 495
rect 1885 463 1899 495
rect 1839 449 1899 463
rect 2043 495 2103 509
rect 2043 463 2057 495
rect 2089 463 2103 495
rect 2043 449 2103 463
rect 1515 412 1575 426
rect 1515 380 1529 412
rect 1561 380 1575 412
rect 1515 366 1575 380
rect 1754 284 1780 449
rect 1856 284 1882 449
rect 2060 284 2086 449
rect 2214 412 2290 426
rect 2214 380 2228 412
rect 2260 380 2290 412
rect 2214 366 2290 380
rect 2162 284 2188 320
rect 2264 284 2290 366
rect 1754 148 1780 184
rect 1856 148 1882 184
rect 2264 178 2290 214
rect 2060 70 2086 96
rect 2162 70 2188 96
rect 950 44 2188 70
<< polycont >>
rect 311 463 343 495
rect 515 463 547 495
rect 617 463 649 495
rect 140 380 172 412
rect 839 380 871 412
rect 1184 498 1216 530
rect 1104 312 1136 344
rect 1264 380 1296 412
rect 1751 463 1783 495
rect 1853 463 1885 495
rect 2057 463 2089 495
rect 1529 380 1561 412
rect 2228 380 2260 412
<< metal1 >>
rect 0 712 2400 800
rect 56 642 830 656
rect 56 614 788 642
rect 56 270 88 614
rect 778 610 788 614
rect 820 610 830 642
rect 778 600 830 610
rect 890 642 922 712
rect 890 600 922 610
rect 1004 642 1036 652
rect 300 495 558 500
rect 300 463 311 495
rect 343 463 515 495
rect 547 463 558 495
rect 300 458 558 463
rect 594 495 736 500
rect 594 463 617 495
rect 649 463 736 495
rect 594 458 736 463
rect 1004 412 1036 610
rect 1184 642 1216 712
rect 1184 530 1216 610
rect 1364 642 1396 652
rect 1174 498 1184 530
rect 1216 498 1226 530
rect 1184 488 1216 498
rect 1364 412 1396 610
rect 1478 642 1510 712
rect 1478 600 1510 610
rect 1570 642 2344 656
rect 1570 610 1580 642
rect 1612 614 2344 642
rect 1612 610 1622 614
rect 1570 600 1622 610
rect 1612 495 1793 500
rect 1612 463 1751 495
rect 1783 463 1793 495
rect 1612 458 1793 463
rect 1829 495 1972 500
rect 1829 463 1853 495
rect 1885 463 1972 495
rect 1829 458 1972 463
rect 2040 495 2190 500
rect 2040 463 2057 495
rect 2089 463 2190 495
rect 2040 458 2190 463
rect 130 380 140 412
rect 172 380 839 412
rect 871 380 1264 412
rect 1296 380 1306 412
rect 1364 380 1529 412
rect 1561 380 2228 412
rect 2260 380 2270 412
rect 56 228 88 238
rect 158 270 190 280
rect 158 44 190 238
rect 233 275 319 276
rect 233 235 256 275
rect 296 235 319 275
rect 233 234 319 235
rect 362 270 394 280
rect 362 124 394 238
rect 437 275 523 276
rect 437 235 460 275
rect 500 235 523 275
rect 437 234 523 235
rect 566 270 598 280
rect 566 192 598 238
rect 641 275 727 276
rect 641 235 664 275
rect 704 235 727 275
rect 641 234 727 235
rect 1004 270 1036 380
rect 1364 344 1396 380
rect 1094 312 1104 344
rect 1136 312 1396 344
rect 1004 228 1036 238
rect 1079 275 1165 276
rect 1079 235 1102 275
rect 1142 235 1165 275
rect 1079 234 1165 235
rect 1235 275 1321 276
rect 1235 235 1258 275
rect 1298 235 1321 275
rect 1235 234 1321 235
rect 1364 270 1396 312
rect 1802 312 2140 344
rect 1364 228 1396 238
rect 1700 270 1732 280
rect 1700 192 1732 238
rect 1802 270 1834 312
rect 2108 270 2140 312
rect 1894 238 1904 270
rect 1936 238 1946 270
rect 1996 238 2006 270
rect 2038 238 2048 270
rect 1802 228 1834 238
rect 566 160 1732 192
rect 1904 124 1936 238
rect 362 92 1936 124
rect 2006 44 2038 238
rect 2108 228 2140 238
rect 2210 270 2242 280
rect 2210 44 2242 238
rect 2312 270 2344 614
rect 2312 228 2344 238
rect 0 -44 2400 44
<< via1 >>
rect 256 270 296 275
rect 256 238 260 270
rect 260 238 292 270
rect 292 238 296 270
rect 256 235 296 238
rect 460 270 500 275
rect 460 238 464 270
rect 464 238 496 270
rect 496 238 500 270
rect 460 235 500 238
rect 664 270 704 275
rect 664 238 668 270
rect 668 238 700 270
rect 700 238 704 270
rect 664 235 704 238
rect 1102 270 1142 275
rect 1102 238 1106 270
rect 1106 238 1138 270
rect 1138 238 1142 270
rect 1102 235 1142 238
rect 1258 270 1298 275
rect 1258 238 1262 270
rect 1262 238 1294 270
rect 1294 238 1298 270
rect 1258 235 1298 238
<< metal2 >>
rect 460 326 1298 366
rect 256 275 296 284
rect 256 180 296 235
rect 460 275 500 326
rect 460 226 500 235
rect 664 275 704 326
rect 664 226 704 235
rect 1102 275 1142 284
rect 1102 180 1142 235
rect 1258 275 1298 326
rect 1258 226 1298 235
rect 256 140 1142 180
<< labels >>
rlabel metal1 56 614 830 656 0 Q
port 1 nsew signal output
rlabel metal1 1570 614 2344 656 0 Q_N
port 2 nsew signal output
rlabel metal1 1829 458 1972 500 0 A
port 3 nsew signal input
rlabel metal1 1612 458 1793 500 0 A_N
port 4 nsew signal input
rlabel metal1 300 458 558 500 0 B
port 5 nsew signal input
rlabel metal1 594 458 736 500 0 B_N
port 6 nsew signal input
rlabel metal1 2040 458 2190 500 0 CLK
port 7 nsew signal input
rlabel metal1 0 712 2400 800 0 VDD
port 8 nsew power bidirectional
rlabel metal1 0 -44 2400 44 0 VSS
port 9 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2400 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
