* Small netlists for the pin capacitance arithmetic
.subckt case__inv A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
C0 A VGND 1f
C1 A Y 0.5f
C2 VGND Y 3f
.ends case__inv
.subckt case__inner A VGND VNB VPB VPWR Y
X0 VGND A inner VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 inner A Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
C0 A VGND 1f
.ends case__inner
.subckt case__narrow A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.3 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
.ends case__narrow
.subckt case__garbled A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
C0 A VGND 1x5
.ends case__garbled
.subckt case__nodevice A VGND VNB VPB VPWR Y
X0 VGND A Y VNB nodevice w=0.42 l=0.15
.ends case__nodevice
