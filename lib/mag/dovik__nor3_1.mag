magic
tech sky130A
magscale 1 2
timestamp 2067922949
<< nwell >>
rect 0 366 368 854
<< pwell >>
rect 29 -17 63 32
rect 1 32 361 168
<< scpmos >>
rect 80 650 110 758
rect 166 650 196 758
rect 252 650 282 758
<< nmoslvt >>
rect 80 58 110 142
rect 166 58 196 142
rect 252 58 282 142
<< ndiff >>
rect 27 58 80 70
rect 110 58 166 83
rect 196 58 252 70
rect 282 58 335 83
rect 27 70 35 104
rect 69 70 80 104
rect 196 70 207 104
rect 241 70 252 104
rect 110 83 121 117
rect 155 83 166 117
rect 282 83 293 117
rect 327 83 335 117
rect 27 104 80 142
rect 196 104 252 142
rect 110 117 166 142
rect 282 117 335 142
<< pdiff >>
rect 27 650 80 712
rect 110 650 166 758
rect 196 650 252 758
rect 282 650 335 687
rect 282 687 293 721
rect 327 687 335 721
rect 27 712 35 746
rect 69 712 80 746
rect 282 721 335 758
rect 27 746 80 758
<< ndiffc >>
rect 35 70 69 104
rect 207 70 241 104
rect 121 83 155 117
rect 293 83 327 117
<< pdiffc >>
rect 293 687 327 721
rect 35 712 69 746
<< poly >>
rect 80 32 110 58
rect 166 32 196 58
rect 252 32 282 58
rect 80 142 110 294
rect 166 142 196 294
rect 252 142 282 294
rect 21 294 110 310
rect 152 294 206 310
rect 252 294 347 310
rect 21 310 31 344
rect 65 310 110 344
rect 152 310 162 344
rect 196 310 206 344
rect 252 310 303 344
rect 337 310 347 344
rect 21 344 110 360
rect 152 344 206 360
rect 252 344 347 360
rect 80 360 110 650
rect 166 360 196 650
rect 252 360 282 650
rect 80 758 110 784
rect 166 758 196 784
rect 252 758 282 784
<< polycont >>
rect 31 310 65 344
rect 162 310 196 344
rect 303 310 337 344
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 35 17 69 70
rect 207 17 241 70
rect 121 67 155 83
rect 293 67 327 83
rect 35 104 69 120
rect 207 104 241 120
rect 121 117 155 221
rect 293 117 327 221
rect 121 221 327 255
rect 235 255 269 394
rect 29 289 65 310
rect 121 289 196 310
rect 303 289 339 310
rect 29 310 31 344
rect 121 310 162 344
rect 337 310 339 344
rect 29 344 65 360
rect 121 344 196 360
rect 303 344 339 360
rect 235 394 327 428
rect 293 428 327 687
rect 35 696 69 712
rect 293 721 327 737
rect 35 746 69 799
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
rlabel locali s 305 289 339 323 0 A
port 1 nsew signal input
rlabel locali s 121 289 155 323 0 B
port 2 nsew signal input
rlabel locali s 29 289 63 323 0 C
port 3 nsew signal input
rlabel metal1 s 0 -48 368 48 0 VGND
port 4 nsew ground bidirectional abutment
rlabel pwell s 29 -17 63 17 0 VNB
port 5 nsew ground bidirectional
rlabel nwell s 29 799 63 833 0 VPB
port 6 nsew power bidirectional
rlabel metal1 s 0 768 368 864 0 VPWR
port 7 nsew power bidirectional abutment
rlabel locali s 121 85 155 119 0 Y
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
