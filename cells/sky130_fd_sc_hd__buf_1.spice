* chardrift netlist: buffer, two inverter stages (own netlist; device kinds and sizes as the kit's buf_1).
* Devices are chardrift's derived ones; chardrift char adds each view's dvt to every instance.
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
XMN0 an A VGND VNB chardrift_nfet_01v8 w=0.52 l=0.15
XMP0 an A VPWR VPB chardrift_pfet_01v8_hvt w=0.79 l=0.15
XMN1 X an VGND VNB chardrift_nfet_01v8 w=0.52 l=0.15
XMP1 X an VPWR VPB chardrift_pfet_01v8_hvt w=0.79 l=0.15
.ends
