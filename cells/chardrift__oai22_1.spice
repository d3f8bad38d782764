* chardrift netlist: 2-2 OR-AND-invert, Y = !((A1|A2)&(B1|B2)) (own cell; N 0.65/0.15, P 1.0/0.15 hvt).
* NMOS: A1 || A2 (at Y) in series with B1 || B2 (at VGND); PMOS: series A1-A2 in parallel with series B1-B2.
* Devices are chardrift's derived ones; chardrift char adds each view's dvt to every instance.
.subckt chardrift__oai22_1 A1 A2 B1 B2 VGND VNB VPB VPWR Y
XMNA1 Y A1 nab VNB chardrift_nfet_01v8 w=0.65 l=0.15
XMNA2 Y A2 nab VNB chardrift_nfet_01v8 w=0.65 l=0.15
XMNB1 nab B1 VGND VNB chardrift_nfet_01v8 w=0.65 l=0.15
XMNB2 nab B2 VGND VNB chardrift_nfet_01v8 w=0.65 l=0.15
XMPA1 pa A1 VPWR VPB chardrift_pfet_01v8_hvt w=1.0 l=0.15
XMPA2 Y A2 pa VPB chardrift_pfet_01v8_hvt w=1.0 l=0.15
XMPB1 pb B1 VPWR VPB chardrift_pfet_01v8_hvt w=1.0 l=0.15
XMPB2 Y B2 pb VPB chardrift_pfet_01v8_hvt w=1.0 l=0.15
.ends
