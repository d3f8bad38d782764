* chardrift netlist: three-input NAND, series NMOS stack with A next to the output (own netlist; device kinds and sizes as the kit's nand3_1).
* Devices are chardrift's derived ones; chardrift char adds each view's dvt to every instance.
.subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR Y
XMNA Y A n1 VNB chardrift_nfet_01v8 w=0.65 l=0.15
XMNB n1 B n2 VNB chardrift_nfet_01v8 w=0.65 l=0.15
XMNC n2 C VGND VNB chardrift_nfet_01v8 w=0.65 l=0.15
XMPA Y A VPWR VPB chardrift_pfet_01v8_hvt w=1.0 l=0.15
XMPB Y B VPWR VPB chardrift_pfet_01v8_hvt w=1.0 l=0.15
XMPC Y C VPWR VPB chardrift_pfet_01v8_hvt w=1.0 l=0.15
.ends
