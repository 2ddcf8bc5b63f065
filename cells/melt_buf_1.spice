* melt_buf_1: buffer, drive 1
.subckt melt_buf_1 A VGND VNB VPB VPWR X
XNA inner A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA inner A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN0 X inner VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 X inner VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
