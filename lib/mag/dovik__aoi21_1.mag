magic
tech sky130A
magscale 1 2
timestamp 735929679
<< nwell >>
rect 0 366 368 854
<< pwell >>
rect 29 -17 63 32
rect 1 32 361 168
<< scpmos >>
rect 80 526 110 634
rect 166 526 196 634
rect 252 526 282 634
<< nmoslvt >>
rect 80 58 110 142
rect 166 58 196 142
rect 252 58 282 142
<< ndiff >>
rect 27 58 80 70
rect 110 58 166 142
rect 196 58 252 83
rect 282 58 335 70
rect 27 70 35 104
rect 69 70 80 104
rect 282 70 293 104
rect 327 70 335 104
rect 196 83 207 117
rect 241 83 252 117
rect 27 104 80 142
rect 282 104 335 142
rect 196 117 252 142
<< pdiff >>
rect 27 526 80 563
rect 110 526 166 563
rect 196 526 252 563
rect 282 526 335 588
rect 27 563 35 597
rect 69 563 80 597
rect 110 563 121 597
rect 155 563 166 597
rect 196 563 207 597
rect 241 563 252 597
rect 282 588 293 622
rect 327 588 335 622
rect 27 597 80 634
rect 110 597 166 634
rect 196 597 252 634
rect 282 622 335 634
<< ndiffc >>
rect 35 70 69 104
rect 293 70 327 104
rect 207 83 241 117
<< pdiffc >>
rect 35 563 69 597
rect 121 563 155 597
rect 207 563 241 597
rect 293 588 327 622
<< poly >>
rect 80 32 110 58
rect 166 32 196 58
rect 252 32 282 58
rect 80 142 110 294
rect 166 142 196 294
rect 252 142 282 294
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
rect 80 360 110 526
rect 166 360 196 526
rect 252 360 282 526
rect 80 634 110 660
rect 166 634 196 660
rect 252 634 282 660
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
rect 207 67 241 83
rect 35 104 69 120
rect 293 104 327 120
rect 207 117 241 221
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
rect 121 428 155 563
rect 35 547 69 563
rect 207 547 241 563
rect 293 572 327 588
rect 35 597 69 731
rect 121 597 155 613
rect 207 597 241 731
rect 293 622 327 799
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
