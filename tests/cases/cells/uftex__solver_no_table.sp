* ============================================================================
*  uftex__solver_no_table.sp  Inverter with a pfet width that no table has
* ============================================================================
.subckt uftex__solver_no_table A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  m=1
.ends uftex__solver_no_table
