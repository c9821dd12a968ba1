magic
tech sky130A
magscale 1 2
timestamp 1568741130
<< nwell >>
rect 0 366 184 854
<< pwell >>
rect 29 -17 63 17
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 184 17
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 184 833
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 29 799 63 833
rect 121 799 155 833
<< metal1 >>
rect 0 -48 184 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 184 17
rect 0 17 184 48
rect 0 768 184 799
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 184 833
rect 0 833 184 864
<< labels >>
rlabel metal1 s 0 -48 184 48 0 VGND
port 1 nsew ground bidirectional abutment
rlabel pwell s 29 -17 63 17 0 VNB
port 2 nsew ground bidirectional
rlabel nwell s 29 799 63 833 0 VPB
port 3 nsew power bidirectional
rlabel metal1 s 0 768 184 864 0 VPWR
port 4 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 184 816
string GENERATOR dovik.views.mag
string MASKHINTS_LVTN 0 -38 184 366
string MASKHINTS_NSDM 0 -38 184 366
string MASKHINTS_PSDM 0 366 184 854
string MASKHINTS_STDCELL 0 0 184 816
<< end >>
