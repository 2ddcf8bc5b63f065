* melt_ebufn_1: three-state buffer, Z = A while TE_B is low
.subckt melt_ebufn_1 A TE_B VGND VNB VPB VPWR Z
XNA data A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA data A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XNE enable TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPE enable TE_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP0 pull TE_B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XP1 Z data pull VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XN1 Z data push VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN0 push enable VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
