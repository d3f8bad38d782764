* chardrift netlist: inverter, four gates on each device (own netlist; device sizes as the kit's sg13g2_inv_4).
* Devices are chardrift's derived ones; chardrift char adds each view's dvt to every instance.
.subckt sg13g2_inv_4 A VGND VNB VPB VPWR Y
XN0 Y A VGND VNB chardrift_sg13_lv_nmos w=2.96u l=0.13u ng=4
XP0 Y A VPWR VPB chardrift_sg13_lv_pmos w=4.48u l=0.13u ng=4
.ends
