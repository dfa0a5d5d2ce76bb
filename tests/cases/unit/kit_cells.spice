* kit cell netlist of the unit spec: the port order of each unit cell
.subckt unit__inv_1 A VGND VNB VPB VPWR Y
XN0 Y A VGND VNB unit_nfet w=0.65 l=0.15
XP0 Y A VPWR VPB unit_pfet w=1 l=0.15
.ends
