* melt_broken: an inverter with its pull-up missing, so the output never rises
.subckt melt_broken A VGND VNB VPB VPWR Y
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
