magic
tech sky130A
magscale 1 2
timestamp 566488797
<< nwell >>
rect 0 366 460 854
<< pwell >>
rect 29 -17 63 32
rect 1 32 457 190
rect 186 190 457 201
<< scpmos >>
rect 262 578 292 758
rect 348 578 378 758
rect 80 602 110 758
rect 166 602 196 758
<< nmoslvt >>
rect 80 58 110 164
rect 166 58 196 164
rect 262 58 292 175
rect 348 58 378 175
<< ndiff >>
rect 27 58 80 70
rect 110 58 166 164
rect 196 58 262 94
rect 292 58 348 175
rect 378 58 431 70
rect 27 70 35 104
rect 69 70 80 104
rect 378 70 389 104
rect 423 70 431 104
rect 196 94 212 128
rect 246 94 262 128
rect 27 104 80 164
rect 378 104 431 175
rect 196 128 262 164
rect 212 164 262 175
<< pdiff >>
rect 212 578 262 602
rect 292 578 348 644
rect 378 578 431 617
rect 27 602 80 629
rect 110 602 166 629
rect 196 602 262 629
rect 378 617 389 651
rect 423 617 431 651
rect 27 629 35 663
rect 69 629 80 663
rect 110 629 121 663
rect 155 629 166 663
rect 196 629 212 663
rect 246 629 262 663
rect 292 644 303 678
rect 337 644 348 678
rect 378 651 431 685
rect 27 663 80 697
rect 110 663 166 697
rect 196 663 262 697
rect 292 678 348 712
rect 378 685 389 719
rect 423 685 431 719
rect 27 697 35 731
rect 69 697 80 731
rect 110 697 121 731
rect 155 697 166 731
rect 196 697 212 731
rect 246 697 262 731
rect 292 712 303 746
rect 337 712 348 746
rect 378 719 431 758
rect 27 731 80 758
rect 110 731 166 758
rect 196 731 262 758
rect 292 746 348 758
<< ndiffc >>
rect 35 70 69 104
rect 389 70 423 104
rect 212 94 246 128
<< pdiffc >>
rect 389 617 423 651
rect 35 629 69 663
rect 121 629 155 663
rect 212 629 246 663
rect 303 644 337 678
rect 389 685 423 719
rect 35 697 69 731
rect 121 697 155 731
rect 212 697 246 731
rect 303 712 337 746
<< poly >>
rect 80 32 110 58
rect 166 32 196 58
rect 262 32 292 58
rect 348 32 378 58
rect 80 164 110 294
rect 166 164 196 294
rect 262 175 292 294
rect 348 175 378 294
rect 21 294 110 310
rect 152 294 206 310
rect 250 294 304 310
rect 348 294 417 310
rect 21 310 31 344
rect 65 310 110 344
rect 152 310 162 344
rect 196 310 206 344
rect 250 310 260 344
rect 294 310 304 344
rect 348 310 373 344
rect 407 310 417 344
rect 21 344 110 360
rect 152 344 206 360
rect 250 344 304 360
rect 348 344 417 360
rect 80 360 110 602
rect 166 360 196 602
rect 262 360 292 578
rect 348 360 378 578
rect 80 758 110 784
rect 166 758 196 784
rect 262 758 292 784
rect 348 758 378 784
<< polycont >>
rect 31 310 65 344
rect 162 310 196 344
rect 260 310 294 344
rect 373 310 407 344
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 35 17 69 70
rect 389 17 423 70
rect 212 78 246 94
rect 35 104 69 120
rect 389 104 423 120
rect 29 289 65 310
rect 121 289 196 310
rect 260 289 339 310
rect 373 289 431 310
rect 29 310 31 344
rect 121 310 162 344
rect 294 310 339 344
rect 407 310 431 344
rect 29 344 65 360
rect 121 344 196 360
rect 260 344 339 360
rect 373 344 431 360
rect 35 394 423 428
rect 35 428 69 629
rect 212 428 246 629
rect 389 428 423 617
rect 303 628 337 644
rect 389 651 423 685
rect 35 663 69 697
rect 121 663 155 697
rect 212 663 246 697
rect 303 678 337 712
rect 389 719 423 735
rect 35 731 69 747
rect 121 731 155 747
rect 212 731 246 747
rect 303 746 337 799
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
rect 212 110 246 144
rect 121 613 155 647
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
rect 206 98 252 110
rect 206 110 212 144
rect 246 110 252 144
rect 206 144 252 607
rect 109 607 252 613
rect 109 613 121 647
rect 155 613 252 647
rect 109 647 252 653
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
rlabel locali s 121 629 155 663 0 Y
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
