* ============================================================================
*  garbled.spice  Kit reader cases, one fault a cell
* ============================================================================

.subckt garbled__three_nodes A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt garbled__five_nodes A VGND VNB VPB VPWR Y
X0 Y A VGND VNB VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt garbled__no_width A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=150000u
.ends

.subckt garbled__bad_suffix A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000q l=150000u
.ends

.subckt garbled__resistor A VGND VNB VPB VPWR Y
R0 Y A 1k
.ends

.subckt garbled__wrong_ends A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends garbled__other

.subckt garbled__empty A VGND VNB VPB VPWR Y
.ends

.subckt garbled__twice_named A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
x0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt garbled__port_twice A VGND VNB VPB VPWR A
X0 A A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt garbled__lvt_model A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt garbled__defined_twice A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt garbled__defined_twice A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt garbled__unterminated A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u

.subckt garbled__after A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
