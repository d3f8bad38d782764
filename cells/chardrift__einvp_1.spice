* chardrift netlist: three-state inverter, Z = !A while TE is high, else high impedance (own cell).
* Stack VPWR - P(A) - pz - P(teb) - Z - N(TE) - nz - N(A) - VGND, with the enable devices at Z; inverter TE -> teb.
* Devices are chardrift's derived ones; chardrift char adds each view's dvt to every instance.
.subckt chardrift__einvp_1 A TE VGND VNB VPB VPWR Z
XMPA pz A VPWR VPB chardrift_pfet_01v8_hvt w=1.0 l=0.15
XMPE Z teb pz VPB chardrift_pfet_01v8_hvt w=1.0 l=0.15
XMNE Z TE nz VNB chardrift_nfet_01v8 w=0.65 l=0.15
XMNA nz A VGND VNB chardrift_nfet_01v8 w=0.65 l=0.15
XMNT teb TE VGND VNB chardrift_nfet_01v8 w=0.42 l=0.15
XMPT teb TE VPWR VPB chardrift_pfet_01v8_hvt w=0.64 l=0.15
.ends
