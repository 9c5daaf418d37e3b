magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 2001 2001
<< nwell >>
rect -48 350 1008 834
<< nmos >>
rect 212 194 238 284
rect 416 174 442 284
rect 518 174 544 284
rect 620 174 646 284
rect 722 174 748 284
<< pmos >>
rect 212 412 238 660
rect 416 412 442 660
rect 518 412 544 660
rect 620 412 646 660
rect 722 412 748 660
<< ndiff >>
rect 144 270 212 284
rect 144 238 158 270
rect 190 238 212 270
rect 144 194 212 238
rect 238 270 306 284
rect 238 238 260 270
rect 292 238 306 270
rect 238 194 306 238
rect 348 270 416 284
rect 348 238 362 270
rect 394 238 416 270
rect 348 174 416 238
rect 442 270 518 284
rect 442 238 464 270
rect 496 238 518 270
rect 442 174 518 238
rect 544 270 620 284
rect 544 238 566 270
rect 598 238 620 270
rect 544 174 620 238
rect 646 270 722 284
rect 646 238 668 270
rect 700 238 722 270
rect 646 174 722 238
rect 748 270 816 284
rect 748 238 770 270
rect 802 238 816 270
rect 748 174 816 238
<< pdiff >>
rect 144 642 212 660
rect 144 610 158 642
rect 190 610 212 642
rect 144 557 212 610
rect 144 525 158 557
rect 190 525 212 557
rect 144 472 212 525
rect 144 440 158 472
rect 190 440 212 472
rect 144 412 212 440
rect 238 642 306 660
rect 238 610 260 642
rect 292 610 306 642
rect 238 557 306 610
rect 238 525 260 557
rect 292 525 306 557
rect 238 472 306 525
rect 238 440 260 472
rect 292 440 306 472
rect 238 412 306 440
rect 348 642 416 660
rect 348 610 362 642
rect 394 610 416 642
rect 348 557 416 610
rect 348 525 362 557
rect 394 525 416 557
rect 348 472 416 525
rect 348 440 362 472
rect 394 440 416 472
rect 348 412 416 440
rect 442 642 518 660
rect 442 610 464 642
rect 496 610 518 642
rect 442 557 518 610
rect 442 525 464 557
rect 496 525 518 557
rect 442 472 518 525
rect 442 440 464 472
rect 496 440 518 472
rect 442 412 518 440
rect 544 642 620 660
rect 544 610 566 642
rect 598 610 620 642
rect 544 557 620 610
rect 544 525 566 557
rect 598 525 620 557
rect 544 472 620 525
rect 544 440 566 472
rect 598 440 620 472
rect 544 412 620 440
rect 646 642 722 660
rect 646 610 668 642
rect 700 610 722 642
rect 646 557 722 610
rect 646 525 668 557
rect 700 525 722 557
rect 646 472 722 525
rect 646 440 668 472
rect 700 440 722 472
rect 646 412 722 440
rect 748 642 816 660
rect 748 610 770 642
rect 802 610 816 642
rect 748 557 816 610
rect 748 525 770 557
rect 802 525 816 557
rect 748 472 816 525
rect 748 440 770 472
rect 802 440 816 472
rect 748 412 816 440
<< ndiffc >>
rect 158 238 190 270
rect 260 238 292 270
rect 362 238 394 270
rect 464 238 496 270
rect 566 238 598 270
rect 668 238 700 270
rect 770 238 802 270
<< pdiffc >>
rect 158 610 190 642
rect 158 525 190 557
rect 158 440 190 472
rect 260 610 292 642
rect 260 525 292 557
rect 260 440 292 472
rect 362 610 394 642
rect 362 525 394 557
rect 362 440 394 472
rect 464 610 496 642
rect 464 525 496 557
rect 464 440 496 472
rect 566 610 598 642
rect 566 525 598 557
rect 566 440 598 472
rect 668 610 700 642
rect 668 525 700 557
rect 668 440 700 472
rect 770 610 802 642
rect 770 525 802 557
rect 770 440 802 472
<< poly >>
rect 212 660 238 696
rect 416 660 442 696
rect 518 660 544 696
rect 620 660 646 696
rect 722 660 748 696
rect 212 370 238 412
rect 416 370 442 412
rect 144 356 238 370
rect 144 324 158 356
rect 190 324 238 356
rect 144 310 238 324
rect 348 356 442 370
rect 348 324 362 356
rect 394 336 442 356
rect 518 336 544 412
rect 620 336 646 412
rect 722 336 748 412
rect 394 324 748 336
rect 348 310 748 324
rect 212 284 238 310
rect 416 284 442 310
rect 518 284 544 310
rect 620 284 646 310
rect 722 284 748 310
rect 212 138 238 194
rect 416 138 442 174
rect 518 138 544 174
rect 620 138 646 174
rect 722 138 748 174
<< polycont >>
rect 158 324 190 356
rect 362 324 394 356
<< metal1 >>
rect 0 712 960 800
rect 158 642 190 712
rect 158 557 190 610
rect 158 472 190 525
rect 158 430 190 440
rect 260 642 292 652
rect 260 557 292 610
rect 260 472 292 525
rect 260 366 292 440
rect 362 642 394 712
rect 362 557 394 610
rect 362 472 394 525
rect 362 430 394 440
rect 464 642 496 652
rect 464 557 496 610
rect 464 472 496 525
rect 464 366 496 440
rect 566 642 598 712
rect 566 557 598 610
rect 566 472 598 525
rect 566 430 598 440
rect 668 642 700 652
rect 668 557 700 610
rect 668 472 700 525
rect 668 366 700 440
rect 770 642 802 712
rect 770 557 802 610
rect 770 472 802 525
rect 770 430 802 440
rect 58 356 200 366
rect 58 324 158 356
rect 190 324 200 356
rect 260 356 404 366
rect 260 324 362 356
rect 394 324 404 356
rect 464 324 700 366
rect 158 270 190 280
rect 158 44 190 238
rect 260 270 292 324
rect 260 228 292 238
rect 362 270 394 280
rect 362 44 394 238
rect 464 270 496 324
rect 464 228 496 238
rect 566 270 598 280
rect 566 44 598 238
rect 668 270 700 324
rect 668 228 700 238
rect 770 270 802 280
rect 770 44 802 238
rect 0 -44 960 44
<< labels >>
rlabel metal1 464 324 700 366 0 X
port 1 nsew signal output
rlabel metal1 58 324 200 366 0 A
port 2 nsew signal input
rlabel metal1 0 712 960 800 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -44 960 44 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 960 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
