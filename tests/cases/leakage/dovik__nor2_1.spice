* dovik__nor2_1 without parasitics
.subckt dovik__nor2_1 A B VGND VNB VPB VPWR Y
X0 VGND B Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X2 VPWR B p1 VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
X3 p1 A Y VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends dovik__nor2_1
