magic
tech sky130A
magscale 1 2
timestamp 2116013826
<< nwell >>
rect 0 366 276 854
<< pwell >>
rect 29 -17 63 32
rect 1 32 275 168
<< scpmos >>
rect 80 650 110 758
rect 166 650 196 758
<< nmoslvt >>
rect 80 58 110 142
rect 166 58 196 142
<< ndiff >>
rect 27 58 80 70
rect 110 58 166 83
rect 196 58 249 70
rect 27 70 35 104
rect 69 70 80 104
rect 196 70 207 104
rect 241 70 249 104
rect 110 83 121 117
rect 155 83 166 117
rect 27 104 80 142
rect 196 104 249 142
rect 110 117 166 142
<< pdiff >>
rect 27 650 80 687
rect 110 650 166 758
rect 196 650 249 712
rect 27 687 35 721
rect 69 687 80 721
rect 196 712 207 746
rect 241 712 249 746
rect 27 721 80 758
rect 196 746 249 758
<< ndiffc >>
rect 35 70 69 104
rect 207 70 241 104
rect 121 83 155 117
<< pdiffc >>
rect 35 687 69 721
rect 207 712 241 746
<< poly >>
rect 80 32 110 58
rect 166 32 196 58
rect 80 142 110 294
rect 166 142 196 294
rect 21 294 110 310
rect 166 294 233 310
rect 21 310 31 344
rect 65 310 110 344
rect 166 310 189 344
rect 223 310 233 344
rect 21 344 110 360
rect 166 344 233 360
rect 80 360 110 650
rect 166 360 196 650
rect 80 758 110 784
rect 166 758 196 784
<< polycont >>
rect 31 310 65 344
rect 189 310 223 344
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 35 17 69 70
rect 207 17 241 70
rect 121 67 155 83
rect 35 104 69 120
rect 207 104 241 120
rect 121 117 155 394
rect 29 289 65 310
rect 189 289 247 310
rect 29 310 31 344
rect 223 310 247 344
rect 29 344 65 360
rect 189 344 247 360
rect 35 394 155 428
rect 35 428 69 687
rect 207 696 241 712
rect 35 721 69 737
rect 207 746 241 799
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
rlabel locali s 29 289 63 323 0 A
port 1 nsew signal input
rlabel locali s 213 289 247 323 0 B
port 2 nsew signal input
rlabel metal1 s 0 -48 276 48 0 VGND
port 3 nsew ground bidirectional abutment
rlabel pwell s 29 -17 63 17 0 VNB
port 4 nsew ground bidirectional
rlabel nwell s 29 799 63 833 0 VPB
port 5 nsew power bidirectional
rlabel metal1 s 0 768 276 864 0 VPWR
port 6 nsew power bidirectional abutment
rlabel locali s 121 85 155 119 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 276 816
string GENERATOR dovik.views.mag
string MASKHINTS_LVTN 0 -38 276 366
string MASKHINTS_NPC 0 290 276 364
string MASKHINTS_NSDM 0 -38 276 366
string MASKHINTS_PSDM 0 366 276 854
string MASKHINTS_STDCELL 0 0 276 816
<< end >>
