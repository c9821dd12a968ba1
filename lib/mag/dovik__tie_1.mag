magic
tech sky130A
magscale 1 2
timestamp 205254851
<< nwell >>
rect 0 366 276 854
<< pwell >>
rect 29 -17 63 32
rect 1 32 189 168
<< scpmos >>
rect 166 402 196 486
<< nmoslvt >>
rect 80 58 110 142
<< ndiff >>
rect 27 58 80 70
rect 110 58 163 83
rect 27 70 35 104
rect 69 70 80 104
rect 110 83 121 117
rect 155 83 163 117
rect 27 104 80 142
rect 110 117 163 142
<< pdiff >>
rect 113 402 166 427
rect 196 402 249 440
rect 113 427 121 461
rect 155 427 166 461
rect 196 440 207 474
rect 241 440 249 474
rect 113 461 166 486
rect 196 474 249 486
<< ndiffc >>
rect 35 70 69 104
rect 121 83 155 117
<< pdiffc >>
rect 121 427 155 461
rect 207 440 241 474
<< poly >>
rect 80 32 110 58
rect 80 142 110 294
rect 68 294 122 310
rect 166 294 234 310
rect 68 310 78 344
rect 112 310 122 344
rect 166 310 190 344
rect 224 310 234 344
rect 68 344 122 360
rect 166 344 234 360
rect 166 360 196 402
rect 166 486 196 512
<< polycont >>
rect 78 310 112 344
rect 190 310 224 344
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 35 17 69 70
rect 121 67 155 83
rect 35 104 69 120
rect 121 117 155 221
rect 121 221 224 255
rect 190 255 224 310
rect 78 289 112 310
rect 112 326 155 344
rect 78 344 155 360
rect 190 344 224 360
rect 121 360 155 427
rect 207 424 241 440
rect 121 461 155 477
rect 207 474 241 799
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 276 833
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
<< metal1 >>
rect 0 -48 276 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 17 276 48
rect 0 768 276 799
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 276 833
rect 0 833 276 864
<< labels >>
rlabel metal1 s 0 -48 276 48 0 VGND
port 1 nsew ground bidirectional abutment
rlabel pwell s 29 -17 63 17 0 VNB
port 2 nsew ground bidirectional
rlabel nwell s 29 799 63 833 0 VPB
port 3 nsew power bidirectional
rlabel metal1 s 0 768 276 864 0 VPWR
port 4 nsew power bidirectional abutment
rlabel locali s 121 357 155 391 0 HI
port 5 nsew signal output
rlabel locali s 121 221 155 255 0 LO
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 276 816
string GENERATOR dovik.views.mag
string MASKHINTS_LVTN 0 -38 276 366
string MASKHINTS_NPC 0 290 276 364
string MASKHINTS_NSDM 0 -38 276 366
string MASKHINTS_PSDM 0 366 276 854
string MASKHINTS_STDCELL 0 0 276 816
<< end >>
