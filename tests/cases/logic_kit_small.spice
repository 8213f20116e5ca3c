* Three cells with the kit's names and port orders and made-up bodies, for the SPICE writer's tests.

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y A a_1# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_1# B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR
+ Q
Xinv CLK VGND VNB VPB VPWR a_2# sky130_fd_sc_hd__inv_1
X0 Q D a_2# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
