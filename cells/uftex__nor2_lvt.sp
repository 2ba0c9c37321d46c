* ============================================================================
*  uftex__nor2_lvt.sp  Two-input NOR, nfet_01v8_lvt and pfet_01v8 unit devices
* ============================================================================
* A drives the pfet next to the output, B the one at the supply
.subckt uftex__nor2_lvt A B VGND VNB VPB VPWR Y
XMNA Y    A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1
XMNB Y    B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1
XMPA Y    A mid  VPB sky130_fd_pr__pfet_01v8     w=1.00 l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1
XMPB mid  B VPWR VPB sky130_fd_pr__pfet_01v8     w=1.00 l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1
.ends uftex__nor2_lvt
