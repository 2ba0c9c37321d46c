* ============================================================================
*  uftex__solver_nand2_m2.sp  Two-input NAND with doubled nfets, on continued lines
* ============================================================================
.subckt uftex__solver_nand2_m2 A B VGND VNB VPB VPWR Y
XMNA Y    A mid  VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2
XMNB mid  B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 $ at ground
XMPA Y    A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMPB Y    B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1
.ends uftex__solver_nand2_m2
