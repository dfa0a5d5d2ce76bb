* ebufn_2 twin: the kit cell's ports, device kinds and sizes, with our own internal net names
.subckt sky130_fd_sc_hd__ebufn_2 A TE_B VGND VNB VPB VPWR Z
XN0 VGND te nmid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 VGND TE_B te VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Z ab nmid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 nmid te VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN5 nmid ab Z VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP6 VPWR TE_B pmid VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XP7 VPWR TE_B te VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XP8 Z ab pmid VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP9 ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XP10 pmid TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XP11 pmid ab Z VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
