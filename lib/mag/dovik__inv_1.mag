magic
tech sky130A
magscale 1 2
timestamp 681114126
<< nwell >>
rect 0 366 276 854
<< pwell >>
rect 29 -17 63 32
rect 1 32 189 168
<< scpmos >>
rect 80 647 110 758
<< nmoslvt >>
rect 80 58 110 142
<< ndiff >>
rect 27 58 80 83
rect 110 58 163 70
rect 110 70 121 104
rect 155 70 163 104
rect 27 83 35 117
rect 69 83 80 117
rect 110 104 163 142
rect 27 117 80 142
<< pdiff >>
rect 27 647 80 712
rect 110 647 163 685
rect 110 685 121 719
rect 155 685 163 719
rect 27 712 35 746
rect 69 712 80 746
rect 110 719 163 758
rect 27 746 80 758
<< ndiffc >>
rect 121 70 155 104
rect 35 83 69 117
<< pdiffc >>
rect 121 685 155 719
rect 35 712 69 746
<< poly >>
rect 80 32 110 58
rect 80 142 110 294
rect 80 294 147 310
rect 80 310 103 344
rect 137 310 147 344
rect 80 344 147 360
rect 80 360 110 647
rect 80 758 110 784
<< polycont >>
rect 103 310 137 344
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 121 17 155 70
rect 35 67 69 83
rect 121 104 155 120
rect 35 117 69 394
rect 103 289 155 310
rect 137 310 155 344
rect 103 344 155 360
rect 35 394 155 428
rect 121 428 155 685
rect 35 696 69 712
rect 121 719 155 735
rect 35 746 69 799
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
rlabel locali s 121 289 155 323 0 A
port 1 nsew signal input
rlabel metal1 s 0 -48 276 48 0 VGND
port 2 nsew ground bidirectional abutment
rlabel pwell s 29 -17 63 17 0 VNB
port 3 nsew ground bidirectional
rlabel nwell s 29 799 63 833 0 VPB
port 4 nsew power bidirectional
rlabel metal1 s 0 768 276 864 0 VPWR
port 5 nsew power bidirectional abutment
rlabel locali s 121 425 155 459 0 Y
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
