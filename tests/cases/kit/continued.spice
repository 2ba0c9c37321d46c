* ============================================================================
*  continued.spice  Kit inverter with continuations, comments and mixed case
* ============================================================================

.SUBCKT Sky130_FD_SC_HD__INV_2 A VGND
+ VNB VPB    $ bulk rails
* body ties on their own line
+ VPWR Y
X0 Y A VGND VNB SKY130_FD_PR__NFET_01V8 W=650000u
+ L=150000U
x1 VPWR A Y VPB
*  split before the model
+ sky130_fd_pr__pfet_01v8_hvt w = 1e+06u l= 150000u ; inline comment
X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 w =0.65 l=0.15
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.Ends
