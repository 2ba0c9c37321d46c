* ============================================================================
*  uftex__inv_lvt.sp  Inverter, nfet_01v8_lvt and pfet_01v8 unit devices
* ============================================================================
.subckt uftex__inv_lvt A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8     w=1.00 l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1
.ends uftex__inv_lvt
