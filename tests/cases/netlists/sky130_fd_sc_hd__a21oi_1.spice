* a21oi_1 twin: the kit cell's ports, device kinds and sizes, with our own internal net names
.subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
XN0 VGND B1 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 Y A1 nstack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 nstack A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP3 VPWR A2 pshare VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP4 Y B1 pshare VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP5 pshare A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
