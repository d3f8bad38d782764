* chardrift netlist: 2-to-1 multiplexer, X = S ? A1 : A0 (own cell): inverter S -> sb, transmission gates
* A0 -> m (on at S = 0) and A1 -> m (on at S = 1), then two inverters m -> mb -> X so the cell drives X.
* Devices are chardrift's derived ones; chardrift char adds each view's dvt to every instance.
.subckt chardrift__mux2t_1 A0 A1 S VGND VNB VPB VPWR X
XMNS sb S VGND VNB chardrift_nfet_01v8 w=0.42 l=0.15
XMPS sb S VPWR VPB chardrift_pfet_01v8_hvt w=0.64 l=0.15
XMNT0 m sb A0 VNB chardrift_nfet_01v8 w=0.42 l=0.15
XMPT0 m S A0 VPB chardrift_pfet_01v8_hvt w=0.64 l=0.15
XMNT1 m S A1 VNB chardrift_nfet_01v8 w=0.42 l=0.15
XMPT1 m sb A1 VPB chardrift_pfet_01v8_hvt w=0.64 l=0.15
XMNM mb m VGND VNB chardrift_nfet_01v8 w=0.42 l=0.15
XMPM mb m VPWR VPB chardrift_pfet_01v8_hvt w=0.64 l=0.15
XMNX X mb VGND VNB chardrift_nfet_01v8 w=0.65 l=0.15
XMPX X mb VPWR VPB chardrift_pfet_01v8_hvt w=1.0 l=0.15
.ends
