* chardrift netlist: inverter, four fingers (own netlist; device kinds and sizes as the kit's inv_4).
* Devices are chardrift's derived ones; chardrift char adds each view's dvt to every instance.
.subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB chardrift_nfet_01v8 w=0.65 l=0.15
XMN1 Y A VGND VNB chardrift_nfet_01v8 w=0.65 l=0.15
XMN2 Y A VGND VNB chardrift_nfet_01v8 w=0.65 l=0.15
XMN3 Y A VGND VNB chardrift_nfet_01v8 w=0.65 l=0.15
XMP0 Y A VPWR VPB chardrift_pfet_01v8_hvt w=1.0 l=0.15
XMP1 Y A VPWR VPB chardrift_pfet_01v8_hvt w=1.0 l=0.15
XMP2 Y A VPWR VPB chardrift_pfet_01v8_hvt w=1.0 l=0.15
XMP3 Y A VPWR VPB chardrift_pfet_01v8_hvt w=1.0 l=0.15
.ends
