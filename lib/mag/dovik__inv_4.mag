magic
tech sky130A
magscale 1 2
timestamp 1564117812
<< nwell >>
rect 0 366 460 854
<< pwell >>
rect 29 -17 63 32
rect 1 32 447 168
<< scpmos >>
rect 80 647 110 758
rect 166 647 196 758
rect 252 647 282 758
rect 338 647 368 758
<< nmoslvt >>
rect 80 58 110 142
rect 166 58 196 142
rect 252 58 282 142
rect 338 58 368 142
<< ndiff >>
rect 27 58 80 70
rect 110 58 166 83
rect 196 58 252 70
rect 282 58 338 83
rect 368 58 421 70
rect 27 70 35 104
rect 69 70 80 104
rect 196 70 207 104
rect 241 70 252 104
rect 368 70 379 104
rect 413 70 421 104
rect 110 83 121 117
rect 155 83 166 117
rect 282 83 293 117
rect 327 83 338 117
rect 27 104 80 142
rect 196 104 252 142
rect 368 104 421 142
rect 110 117 166 142
rect 282 117 338 142
<< pdiff >>
rect 27 647 80 712
rect 110 647 166 685
rect 196 647 252 712
rect 282 647 338 685
rect 368 647 421 712
rect 110 685 121 719
rect 155 685 166 719
rect 282 685 293 719
rect 327 685 338 719
rect 27 712 35 746
rect 69 712 80 746
rect 196 712 207 746
rect 241 712 252 746
rect 368 712 379 746
rect 413 712 421 746
rect 110 719 166 758
rect 282 719 338 758
rect 27 746 80 758
rect 196 746 252 758
rect 368 746 421 758
<< ndiffc >>
rect 35 70 69 104
rect 207 70 241 104
rect 379 70 413 104
rect 121 83 155 117
rect 293 83 327 117
<< pdiffc >>
rect 121 685 155 719
rect 293 685 327 719
rect 35 712 69 746
rect 207 712 241 746
rect 379 712 413 746
<< poly >>
rect 80 32 110 58
rect 166 32 196 58
rect 252 32 282 58
rect 338 32 368 58
rect 80 142 110 294
rect 166 142 196 294
rect 252 142 282 294
rect 338 142 368 294
rect 80 294 368 310
rect 80 310 207 344
rect 241 310 368 344
rect 80 344 368 360
rect 80 360 110 647
rect 166 360 196 647
rect 252 360 282 647
rect 338 360 368 647
rect 80 758 110 784
rect 166 758 196 784
rect 252 758 282 784
rect 338 758 368 784
<< polycont >>
rect 207 310 241 344
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 35 17 69 70
rect 207 17 241 70
rect 379 17 413 70
rect 121 67 155 83
rect 293 67 327 83
rect 35 104 69 120
rect 207 104 241 120
rect 379 104 413 120
rect 121 117 155 221
rect 293 117 327 221
rect 121 221 327 255
rect 121 255 155 394
rect 207 289 247 310
rect 241 310 247 344
rect 207 344 247 360
rect 121 394 327 428
rect 121 428 155 685
rect 293 428 327 685
rect 35 696 69 712
rect 207 696 241 712
rect 379 696 413 712
rect 121 719 155 735
rect 293 719 327 735
rect 35 746 69 799
rect 207 746 241 799
rect 379 746 413 799
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 460 833
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 397 799 431 833
<< metal1 >>
rect 0 -48 460 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 17 460 48
rect 0 768 460 799
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 460 833
rect 0 833 460 864
<< labels >>
rlabel locali s 213 289 247 323 0 A
port 1 nsew signal input
rlabel metal1 s 0 -48 460 48 0 VGND
port 2 nsew ground bidirectional abutment
rlabel pwell s 29 -17 63 17 0 VNB
port 3 nsew ground bidirectional
rlabel nwell s 29 799 63 833 0 VPB
port 4 nsew power bidirectional
rlabel metal1 s 0 768 460 864 0 VPWR
port 5 nsew power bidirectional abutment
rlabel locali s 121 85 155 119 0 Y
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 460 816
string GENERATOR dovik.views.mag
string MASKHINTS_LVTN 0 -38 460 366
string MASKHINTS_NPC 0 290 460 364
string MASKHINTS_NSDM 0 -38 460 366
string MASKHINTS_PSDM 0 366 460 854
string MASKHINTS_STDCELL 0 0 460 816
<< end >>
