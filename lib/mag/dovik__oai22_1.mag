magic
tech sky130A
magscale 1 2
timestamp 1308098768
<< nwell >>
rect 0 366 460 854
<< pwell >>
rect 29 -17 63 32
rect 1 32 453 168
<< scpmos >>
rect 80 650 110 758
rect 166 650 196 758
rect 252 650 282 758
rect 344 650 374 758
<< nmoslvt >>
rect 80 58 110 142
rect 166 58 196 142
rect 252 58 282 142
rect 344 58 374 142
<< ndiff >>
rect 27 58 80 70
rect 110 58 166 83
rect 196 58 252 83
rect 282 58 344 83
rect 374 58 427 70
rect 27 70 35 104
rect 69 70 80 104
rect 374 70 385 104
rect 419 70 427 104
rect 110 83 121 117
rect 155 83 166 117
rect 196 83 207 117
rect 241 83 252 117
rect 282 83 296 117
rect 330 83 344 117
rect 27 104 80 142
rect 374 104 427 142
rect 110 117 166 142
rect 196 117 252 142
rect 282 117 344 142
<< pdiff >>
rect 27 650 80 687
rect 110 650 166 687
rect 196 650 252 758
rect 282 650 344 712
rect 374 650 427 687
rect 27 687 35 721
rect 69 687 80 721
rect 110 687 121 721
rect 155 687 166 721
rect 374 687 385 721
rect 419 687 427 721
rect 282 712 296 746
rect 330 712 344 746
rect 27 721 80 758
rect 110 721 166 758
rect 374 721 427 758
rect 282 746 344 758
<< ndiffc >>
rect 35 70 69 104
rect 385 70 419 104
rect 121 83 155 117
rect 207 83 241 117
rect 296 83 330 117
<< pdiffc >>
rect 35 687 69 721
rect 121 687 155 721
rect 385 687 419 721
rect 296 712 330 746
<< poly >>
rect 80 32 110 58
rect 166 32 196 58
rect 252 32 282 58
rect 344 32 374 58
rect 80 142 110 294
rect 166 142 196 294
rect 252 142 282 294
rect 344 142 374 294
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
rect 121 67 155 83
rect 207 67 241 83
rect 296 67 330 83
rect 35 104 69 120
rect 385 104 419 120
rect 121 117 155 221
rect 296 117 330 221
rect 121 221 330 255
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
rect 385 428 419 687
rect 296 696 330 712
rect 35 721 69 737
rect 121 721 155 737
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
rect 207 99 241 133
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
rect 201 87 247 99
rect 201 99 207 133
rect 241 99 247 133
rect 201 133 247 665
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
rlabel locali s 305 289 339 323 0 A2
port 2 nsew signal input
rlabel locali s 29 289 63 323 0 B1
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
