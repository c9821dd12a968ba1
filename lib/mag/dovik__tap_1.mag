magic
tech sky130A
magscale 1 2
timestamp 679254651
<< nwell >>
rect -38 366 130 854
<< pwell >>
rect 3 40 89 178
<< psubdiff >>
rect 29 66 63 92
rect 29 126 63 152
<< nsubdiff >>
rect 29 660 63 685
rect 29 719 63 744
<< psubdiffcont >>
rect 29 92 63 126
<< nsubdiffcont >>
rect 29 685 63 719
<< locali >>
rect 0 -17 29 17
rect 63 -17 92 17
rect 29 17 63 92
rect 29 126 63 142
rect 29 669 63 685
rect 29 719 63 799
rect 0 799 29 833
rect 63 799 92 833
<< viali >>
rect 29 -17 63 17
rect 29 799 63 833
<< metal1 >>
rect 0 -48 92 -17
rect 0 -17 29 17
rect 63 -17 92 17
rect 0 17 92 48
rect 0 768 92 799
rect 0 799 29 833
rect 63 799 92 833
rect 0 833 92 864
<< labels >>
rlabel metal1 s 0 -48 92 48 0 VGND
port 1 nsew ground bidirectional abutment
rlabel metal1 s 0 768 92 864 0 VPWR
port 2 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 92 816
string GENERATOR dovik.views.mag
string MASKHINTS_LVTN 0 -38 92 366
string MASKHINTS_NSDM 0 -38 92 38 0 177 92 366 0 635 92 778
string MASKHINTS_PSDM 0 38 92 177 0 366 92 635 0 778 92 854
string MASKHINTS_STDCELL 0 0 92 816
<< end >>
