* chardrift netlist: buffer, an inverter driving an inverter (own netlist; device sizes as the kit's sg13g2_buf_1).
* Devices are chardrift's derived ones; chardrift char adds each view's dvt to every instance.
.subckt sg13g2_buf_1 A VGND VNB VPB VPWR X
XN0 n1 A VGND VNB chardrift_sg13_lv_nmos w=0.55u l=0.13u ng=1
XP0 n1 A VPWR VPB chardrift_sg13_lv_pmos w=0.84u l=0.13u ng=1
XN1 X n1 VGND VNB chardrift_sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 X n1 VPWR VPB chardrift_sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
