* sdfxtp_1 twin: the kit cell's ports, device kinds and sizes, with our own internal net names
.subckt sky130_fd_sc_hd__sdfxtp_1 CLK D SCD SCE VGND VNB VPB VPWR Q
XN0 VGND qb Q VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 VGND clkb clkp VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 VGND m mq VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XN3 VGND sceb nd VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 din clkb m VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XN6 din SCE nscd VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 m clkp mfb_n VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XN8 mfb_n mq VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN9 mq clkp s VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XN10 nd D din VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN11 nscd SCD VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN12 qb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN13 s clkb sfb_n VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XN14 sceb SCE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN15 sfb_n qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP16 VPWR qb Q VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP17 VPWR clkb clkp VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XP18 VPWR m mq VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XP19 VPWR SCE pd VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XP20 clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XP21 din clkp m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP22 din sceb pscd VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XP23 m clkb mfb_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP24 mfb_p mq VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP25 mq clkb s VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP26 pd D din VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XP27 pscd SCD VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XP28 qb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP29 s clkp sfb_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP30 sceb SCE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XP31 sfb_p qb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
