* mux2i_1 twin: the kit cell's ports, device kinds and sizes, with our own internal net names
.subckt sky130_fd_sc_hd__mux2i_1 A0 A1 S VGND VNB VPB VPWR Y
XN0 VGND S n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 n0 sbar VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 n0 A0 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 sbar S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP5 VPWR S p0 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP6 Y A1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP7 p0 A0 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP8 p1 sbar VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP9 sbar S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
