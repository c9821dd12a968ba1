magic
tech sky130A
magscale 1 2
timestamp 329625040
<< nwell >>
rect 0 366 368 854
<< pwell >>
rect 29 -17 63 79
rect 1 79 361 251
<< scpmos >>
rect 80 506 110 758
rect 166 506 196 758
rect 252 506 282 758
<< nmoslvt >>
rect 80 105 110 225
rect 166 105 196 225
rect 252 105 282 225
<< ndiff >>
rect 27 105 80 148
rect 110 105 166 157
rect 196 105 252 127
rect 282 105 335 117
rect 282 117 293 151
rect 327 117 335 151
rect 196 127 207 161
rect 241 127 252 161
rect 27 148 35 182
rect 69 148 80 182
rect 282 151 335 225
rect 110 157 121 191
rect 155 157 166 191
rect 196 161 252 225
rect 27 182 80 225
rect 110 191 166 225
<< pdiff >>
rect 27 506 80 576
rect 110 506 166 758
rect 196 506 252 547
rect 282 506 335 576
rect 196 547 207 581
rect 241 547 252 581
rect 27 576 35 610
rect 69 576 80 610
rect 282 576 293 610
rect 327 576 335 610
rect 196 581 252 615
rect 27 610 80 644
rect 282 610 335 644
rect 196 615 207 649
rect 241 615 252 649
rect 27 644 35 678
rect 69 644 80 678
rect 282 644 293 678
rect 327 644 335 678
rect 196 649 252 683
rect 27 678 80 712
rect 282 678 335 712
rect 196 683 207 717
rect 241 683 252 717
rect 27 712 35 746
rect 69 712 80 746
rect 282 712 293 746
rect 327 712 335 746
rect 196 717 252 758
rect 27 746 80 758
rect 282 746 335 758
<< ndiffc >>
rect 293 117 327 151
rect 207 127 241 161
rect 35 148 69 182
rect 121 157 155 191
<< pdiffc >>
rect 207 547 241 581
rect 35 576 69 610
rect 293 576 327 610
rect 207 615 241 649
rect 35 644 69 678
rect 293 644 327 678
rect 207 683 241 717
rect 35 712 69 746
rect 293 712 327 746
<< poly >>
rect 80 79 110 105
rect 166 79 196 105
rect 252 79 282 105
rect 80 225 110 294
rect 166 225 196 294
rect 252 225 282 294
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
rect 80 360 110 506
rect 166 360 196 506
rect 252 360 282 506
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
rect 293 17 327 117
rect 35 51 241 85
rect 35 85 69 148
rect 207 85 241 127
rect 121 141 155 157
rect 293 151 327 167
rect 207 161 241 177
rect 35 182 69 198
rect 121 191 155 221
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
rect 207 428 241 547
rect 35 560 69 576
rect 293 560 327 576
rect 207 581 241 615
rect 35 610 69 644
rect 293 610 327 644
rect 207 649 241 683
rect 35 678 69 712
rect 293 678 327 712
rect 207 717 241 733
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
