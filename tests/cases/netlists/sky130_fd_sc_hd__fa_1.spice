* fa_1 twin: the kit cell's ports, device kinds and sizes, with our own internal net names
.subckt sky130_fd_sc_hd__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM
XN0 COUT coutb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 VGND sumb SUM VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 VGND A ncy_ab VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 VGND B ncy_or VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 VGND A nsum_or VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 VGND B nsum_or VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 coutb CIN ncy_or VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 ncy_ab B coutb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 ncy_or A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN9 nsum_a B nsum_b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN10 nsum_b A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN11 nsum_or CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN12 nsum_or coutb sumb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN13 sumb CIN nsum_a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP14 COUT coutb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP15 VPWR sumb SUM VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP16 VPWR A pcy_ab VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP17 VPWR B pcy_or VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP18 VPWR A psum_or VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP19 VPWR B psum_or VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP20 coutb CIN pcy_or VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP21 pcy_ab B coutb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP22 pcy_or A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP23 psum_a B psum_b VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP24 psum_b A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP25 psum_or CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP26 psum_or coutb sumb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP27 sumb CIN psum_a VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
