magic
tech sky130A
magscale 1 2
timestamp 817243524
<< nwell >>
rect 0 366 368 854
<< pwell >>
rect 29 -17 63 32
rect 1 32 361 168
<< scpmos >>
rect 80 647 110 758
rect 166 647 196 758
rect 252 647 282 758
<< nmoslvt >>
rect 80 58 110 142
rect 166 58 196 142
rect 252 58 282 142
<< ndiff >>
rect 27 58 80 83
rect 110 58 166 70
rect 196 58 252 83
rect 282 58 335 70
rect 110 70 121 104
rect 155 70 166 104
rect 282 70 293 104
rect 327 70 335 104
rect 27 83 35 117
rect 69 83 80 117
rect 196 83 207 117
rect 241 83 252 117
rect 110 104 166 142
rect 282 104 335 142
rect 27 117 80 142
rect 196 117 252 142
<< pdiff >>
rect 27 647 80 685
rect 110 647 166 712
rect 196 647 252 685
rect 282 647 335 712
rect 27 685 35 719
rect 69 685 80 719
rect 196 685 207 719
rect 241 685 252 719
rect 110 712 121 746
rect 155 712 166 746
rect 282 712 293 746
rect 327 712 335 746
rect 27 719 80 758
rect 196 719 252 758
rect 110 746 166 758
rect 282 746 335 758
<< ndiffc >>
rect 121 70 155 104
rect 293 70 327 104
rect 35 83 69 117
rect 207 83 241 117
<< pdiffc >>
rect 35 685 69 719
rect 207 685 241 719
rect 121 712 155 746
rect 293 712 327 746
<< poly >>
rect 80 32 110 58
rect 166 32 196 58
rect 252 32 282 58
rect 80 142 110 294
rect 166 142 196 294
rect 252 142 282 294
rect 21 294 110 310
rect 152 294 282 310
rect 21 310 31 344
rect 65 310 110 344
rect 152 310 162 344
rect 196 310 282 344
rect 21 344 110 360
rect 152 344 282 360
rect 80 360 110 647
rect 166 360 196 647
rect 252 360 282 647
rect 80 758 110 784
rect 166 758 196 784
rect 252 758 282 784
<< polycont >>
rect 31 310 65 344
rect 162 310 196 344
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 121 17 155 70
rect 293 17 327 70
rect 35 67 69 83
rect 207 67 241 83
rect 121 104 155 120
rect 293 104 327 120
rect 35 117 69 221
rect 207 117 241 221
rect 35 221 133 255
rect 207 221 264 255
rect 99 255 133 289
rect 230 255 264 394
rect 29 289 65 310
rect 99 289 196 310
rect 29 310 31 344
rect 99 310 162 344
rect 29 344 65 360
rect 99 344 196 360
rect 99 360 133 394
rect 35 394 133 428
rect 207 394 264 428
rect 35 428 69 685
rect 207 428 241 685
rect 121 696 155 712
rect 293 696 327 712
rect 35 719 69 735
rect 207 719 241 735
rect 121 746 155 799
rect 293 746 327 799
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
rlabel locali s 29 289 63 323 0 A
port 1 nsew signal input
rlabel metal1 s 0 -48 368 48 0 VGND
port 2 nsew ground bidirectional abutment
rlabel pwell s 29 -17 63 17 0 VNB
port 3 nsew ground bidirectional
rlabel nwell s 29 799 63 833 0 VPB
port 4 nsew power bidirectional
rlabel metal1 s 0 768 368 864 0 VPWR
port 5 nsew power bidirectional abutment
rlabel locali s 213 221 247 255 0 X
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 368 816
string GENERATOR dovik.views.mag
string MASKHINTS_LVTN 0 -38 368 366
string MASKHINTS_NPC 0 290 368 364
string MASKHINTS_NSDM 0 -38 368 366
string MASKHINTS_PSDM 0 366 368 854
string MASKHINTS_STDCELL 0 0 368 816
<< end >>
