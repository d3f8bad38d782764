* chardrift netlist: two-input NAND, series NMOS stack with A next to the output (own netlist; device sizes as the kit's sg13g2_nand2_1).
* Devices are chardrift's derived ones; chardrift char adds each view's dvt to every instance.
.subckt sg13g2_nand2_1 A B VGND VNB VPB VPWR Y
XN0 Y A n1 VNB chardrift_sg13_lv_nmos w=0.74u l=0.13u ng=1
XN1 n1 B VGND VNB chardrift_sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 Y A VPWR VPB chardrift_sg13_lv_pmos w=1.12u l=0.13u ng=1
XP1 Y B VPWR VPB chardrift_sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
