magic
tech sky130A
magscale 1 2
timestamp 967152734
<< nwell >>
rect 0 366 368 854
<< pwell >>
rect 29 -17 63 32
rect 1 32 361 212
<< scpmos >>
rect 80 454 110 706
rect 166 454 196 706
rect 252 454 282 706
<< nmoslvt >>
rect 80 58 110 186
rect 166 58 196 186
rect 252 58 282 186
<< ndiff >>
rect 27 58 80 70
rect 110 58 166 186
rect 196 58 252 71
rect 282 58 335 70
rect 27 70 35 104
rect 69 70 80 104
rect 282 70 293 104
rect 327 70 335 104
rect 196 71 207 105
rect 241 71 252 105
rect 27 104 80 138
rect 282 104 335 186
rect 196 105 252 139
rect 27 138 35 172
rect 69 138 80 172
rect 196 139 207 173
rect 241 139 252 173
rect 27 172 80 186
rect 196 173 252 186
<< pdiff >>
rect 27 454 80 495
rect 110 454 166 488
rect 196 454 252 501
rect 282 454 335 524
rect 110 488 121 522
rect 155 488 166 522
rect 27 495 35 529
rect 69 495 80 529
rect 196 501 207 535
rect 241 501 252 535
rect 110 522 166 556
rect 282 524 293 558
rect 327 524 335 558
rect 27 529 80 563
rect 196 535 252 569
rect 110 556 121 590
rect 155 556 166 590
rect 282 558 335 592
rect 27 563 35 597
rect 69 563 80 597
rect 196 569 207 603
rect 241 569 252 603
rect 110 590 166 624
rect 282 592 293 626
rect 327 592 335 626
rect 27 597 80 631
rect 196 603 252 637
rect 110 624 121 658
rect 155 624 166 658
rect 282 626 335 660
rect 27 631 35 665
rect 69 631 80 665
rect 196 637 207 671
rect 241 637 252 671
rect 110 658 166 706
rect 282 660 293 694
rect 327 660 335 694
rect 27 665 80 706
rect 196 671 252 706
rect 282 694 335 706
<< ndiffc >>
rect 35 70 69 104
rect 293 70 327 104
rect 207 71 241 105
rect 35 138 69 172
rect 207 139 241 173
<< pdiffc >>
rect 121 488 155 522
rect 35 495 69 529
rect 207 501 241 535
rect 293 524 327 558
rect 121 556 155 590
rect 35 563 69 597
rect 207 569 241 603
rect 293 592 327 626
rect 121 624 155 658
rect 35 631 69 665
rect 207 637 241 671
rect 293 660 327 694
<< poly >>
rect 80 32 110 58
rect 166 32 196 58
rect 252 32 282 58
rect 80 186 110 294
rect 166 186 196 294
rect 252 186 282 294
rect 21 294 110 310
rect 152 294 206 310
rect 252 294 342 310
rect 21 310 31 344
rect 65 310 110 344
rect 152 310 162 344
rect 196 310 206 344
rect 252 310 298 344
rect 332 310 342 344
rect 21 344 110 360
rect 152 344 206 360
rect 252 344 342 360
rect 80 360 110 454
rect 166 360 196 454
rect 252 360 282 454
rect 80 706 110 732
rect 166 706 196 732
rect 252 706 282 732
<< polycont >>
rect 31 310 65 344
rect 162 310 196 344
rect 298 310 332 344
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 35 17 69 70
rect 293 17 327 70
rect 207 55 241 71
rect 35 104 69 138
rect 293 104 327 120
rect 207 105 241 139
rect 35 172 69 188
rect 207 173 241 221
rect 207 221 264 255
rect 230 255 264 394
rect 29 289 65 310
rect 121 289 196 310
rect 298 289 339 310
rect 29 310 31 344
rect 121 310 162 344
rect 332 310 339 344
rect 29 344 65 360
rect 121 344 196 360
rect 298 344 339 360
rect 121 394 264 428
rect 121 428 155 488
rect 35 479 69 495
rect 207 485 241 501
rect 293 508 327 524
rect 121 522 155 556
rect 35 529 69 563
rect 207 535 241 569
rect 293 558 327 592
rect 121 590 155 624
rect 35 597 69 631
rect 207 603 241 637
rect 293 626 327 660
rect 121 658 155 674
rect 35 665 69 731
rect 207 671 241 731
rect 293 694 327 799
rect 35 731 241 765
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 368 833
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
<< metal1 >>
rect 0 -48 368 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 0 17 368 48
rect 0 768 368 799
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 368 833
rect 0 833 368 864
<< labels >>
rlabel locali s 121 289 155 323 0 A1
port 1 nsew signal input
rlabel locali s 29 289 63 323 0 A2
port 2 nsew signal input
rlabel locali s 305 289 339 323 0 B1
port 3 nsew signal input
rlabel metal1 s 0 -48 368 48 0 VGND
port 4 nsew ground bidirectional abutment
rlabel pwell s 29 -17 63 17 0 VNB
port 5 nsew ground bidirectional
rlabel nwell s 29 799 63 833 0 VPB
port 6 nsew power bidirectional
rlabel metal1 s 0 768 368 864 0 VPWR
port 7 nsew power bidirectional abutment
rlabel locali s 213 221 247 255 0 Y
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 368 816
string GENERATOR dovik.views.mag
string MASKHINTS_LVTN 0 -38 368 366
string MASKHINTS_NPC 0 290 368 364
string MASKHINTS_NSDM 0 -38 368 366
string MASKHINTS_PSDM 0 366 368 854
string MASKHINTS_STDCELL 0 0 368 816
<< end >>
