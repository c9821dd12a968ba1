magic
tech sky130A
magscale 1 2
timestamp 1068807213
<< nwell >>
rect 0 366 368 854
<< pwell >>
rect 29 -17 63 97
rect 1 97 361 233
<< scpmos >>
rect 80 650 110 758
rect 166 650 196 758
rect 252 650 282 758
<< nmoslvt >>
rect 80 123 110 207
rect 166 123 196 207
rect 252 123 282 207
<< ndiff >>
rect 27 123 80 148
rect 110 123 166 148
rect 196 123 252 136
rect 282 123 335 135
rect 282 135 293 169
rect 327 135 335 169
rect 196 136 207 170
rect 241 136 252 170
rect 27 148 35 182
rect 69 148 80 182
rect 110 148 121 182
rect 155 148 166 182
rect 282 169 335 207
rect 196 170 252 207
rect 27 182 80 207
rect 110 182 166 207
<< pdiff >>
rect 27 650 80 712
rect 110 650 166 758
rect 196 650 252 687
rect 282 650 335 712
rect 196 687 207 721
rect 241 687 252 721
rect 27 712 35 746
rect 69 712 80 746
rect 282 712 293 746
rect 327 712 335 746
rect 196 721 252 758
rect 27 746 80 758
rect 282 746 335 758
<< ndiffc >>
rect 293 135 327 169
rect 207 136 241 170
rect 35 148 69 182
rect 121 148 155 182
<< pdiffc >>
rect 207 687 241 721
rect 35 712 69 746
rect 293 712 327 746
<< poly >>
rect 80 97 110 123
rect 166 97 196 123
rect 252 97 282 123
rect 80 207 110 294
rect 166 207 196 294
rect 252 207 282 294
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
rect 80 360 110 650
rect 166 360 196 650
rect 252 360 282 650
rect 80 758 110 784
rect 166 758 196 784
rect 252 758 282 784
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
rect 293 17 327 135
rect 35 51 241 85
rect 35 85 69 148
rect 207 85 241 136
rect 121 132 155 148
rect 293 169 327 185
rect 207 170 241 186
rect 35 182 69 198
rect 121 182 155 221
rect 121 221 264 255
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
rect 207 394 264 428
rect 207 428 241 687
rect 35 696 69 712
rect 293 696 327 712
rect 207 721 241 737
rect 35 746 69 799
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
rlabel locali s 121 153 155 187 0 Y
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
