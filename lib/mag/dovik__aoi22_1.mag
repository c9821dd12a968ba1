magic
tech sky130A
magscale 1 2
timestamp 781630919
<< nwell >>
rect 0 366 460 854
<< pwell >>
rect 29 -17 63 32
rect 1 32 453 212
<< scpmos >>
rect 80 650 110 758
rect 166 650 196 758
rect 252 650 282 758
rect 344 650 374 758
<< nmoslvt >>
rect 80 58 110 186
rect 166 58 196 186
rect 252 58 282 186
rect 344 58 374 186
<< ndiff >>
rect 27 58 80 70
rect 110 58 166 186
rect 196 58 252 71
rect 282 58 344 186
rect 374 58 427 70
rect 27 70 35 104
rect 69 70 80 104
rect 374 70 385 104
rect 419 70 427 104
rect 196 71 207 105
rect 241 71 252 105
rect 27 104 80 138
rect 374 104 427 138
rect 196 105 252 139
rect 27 138 35 172
rect 69 138 80 172
rect 374 138 385 172
rect 419 138 427 172
rect 196 139 207 173
rect 241 139 252 173
rect 27 172 80 186
rect 374 172 427 186
rect 196 173 252 186
<< pdiff >>
rect 27 650 80 687
rect 110 650 166 687
rect 196 650 252 687
rect 282 650 344 712
rect 374 650 427 687
rect 27 687 35 721
rect 69 687 80 721
rect 110 687 121 721
rect 155 687 166 721
rect 196 687 207 721
rect 241 687 252 721
rect 374 687 385 721
rect 419 687 427 721
rect 282 712 296 746
rect 330 712 344 746
rect 27 721 80 758
rect 110 721 166 758
rect 196 721 252 758
rect 374 721 427 758
rect 282 746 344 758
<< ndiffc >>
rect 35 70 69 104
rect 385 70 419 104
rect 207 71 241 105
rect 35 138 69 172
rect 385 138 419 172
rect 207 139 241 173
<< pdiffc >>
rect 35 687 69 721
rect 121 687 155 721
rect 207 687 241 721
rect 385 687 419 721
rect 296 712 330 746
<< poly >>
rect 80 32 110 58
rect 166 32 196 58
rect 252 32 282 58
rect 344 32 374 58
rect 80 186 110 294
rect 166 186 196 294
rect 252 186 282 294
rect 344 186 374 294
rect 21 294 110 310
rect 152 294 206 310
rect 248 294 302 310
rect 344 294 417 310
rect 21 310 31 344
rect 65 310 110 344
rect 152 310 162 344
rect 196 310 206 344
rect 248 310 258 344
rect 292 310 302 344
rect 344 310 373 344
rect 407 310 417 344
rect 21 344 110 360
rect 152 344 206 360
rect 248 344 302 360
rect 344 344 417 360
rect 80 360 110 650
rect 166 360 196 650
rect 252 360 282 650
rect 344 360 374 650
rect 80 758 110 784
rect 166 758 196 784
rect 252 758 282 784
rect 344 758 374 784
<< polycont >>
rect 31 310 65 344
rect 162 310 196 344
rect 258 310 292 344
rect 373 310 407 344
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 35 17 69 70
rect 385 17 419 70
rect 207 55 241 71
rect 35 104 69 138
rect 385 104 419 138
rect 207 105 241 139
rect 35 172 69 188
rect 385 172 419 188
rect 29 289 65 310
rect 121 289 196 310
rect 258 289 339 310
rect 373 289 431 310
rect 29 310 31 344
rect 121 310 162 344
rect 292 310 339 344
rect 407 310 431 344
rect 29 344 65 360
rect 121 344 196 360
rect 258 344 339 360
rect 373 344 431 360
rect 35 394 419 428
rect 35 428 69 687
rect 207 428 241 687
rect 385 428 419 687
rect 296 696 330 712
rect 35 721 69 737
rect 121 721 155 737
rect 207 721 241 737
rect 385 721 419 737
rect 296 746 330 799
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
rect 207 155 241 189
rect 121 671 155 705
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
rect 201 143 247 155
rect 201 155 207 189
rect 241 155 247 189
rect 201 189 247 665
rect 109 665 247 671
rect 109 671 121 705
rect 155 671 247 705
rect 109 705 247 711
rect 0 768 460 799
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 460 833
rect 0 833 460 864
<< labels >>
rlabel locali s 121 289 155 323 0 A1
port 1 nsew signal input
rlabel locali s 29 289 63 323 0 A2
port 2 nsew signal input
rlabel locali s 305 289 339 323 0 B1
port 3 nsew signal input
rlabel locali s 397 289 431 323 0 B2
port 4 nsew signal input
rlabel metal1 s 0 -48 460 48 0 VGND
port 5 nsew ground bidirectional abutment
rlabel pwell s 29 -17 63 17 0 VNB
port 6 nsew ground bidirectional
rlabel nwell s 29 799 63 833 0 VPB
port 7 nsew power bidirectional
rlabel metal1 s 0 768 460 864 0 VPWR
port 8 nsew power bidirectional abutment
rlabel locali s 121 697 155 731 0 Y
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 460 816
string GENERATOR dovik.views.mag
string MASKHINTS_LVTN 0 -38 460 366
string MASKHINTS_NPC 0 290 460 364
string MASKHINTS_NSDM 0 -38 460 366
string MASKHINTS_PSDM 0 366 460 854
string MASKHINTS_STDCELL 0 0 460 816
<< end >>
