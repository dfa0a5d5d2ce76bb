* inv_8 twin: the kit cell's ports, device kinds and sizes, with our own internal net names
.subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y
XN0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN5 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN6 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN7 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP8 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP9 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP10 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP11 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP12 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP13 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP14 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP15 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
