* melt_nand2_1: two-input nand, drive 1
.subckt melt_nand2_1 A B VGND VNB VPB VPWR Y
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XN0 Y A stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 stack B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
