* ldo_core, extracted by Magic
.subckt ldo_core VIN VSS A B
X0 VIN A n1 VIN sky130_fd_pr__pfet_g5v0d10v5 ad=0.9 pd=4.9 as=0.9 ps=4.9 w=2 l=20
X1 VIN VIN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 ad=0.9 pd=4.9 as=523 ps=2.9k w=2 l=20
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=9 pd=40.9 as=9 ps=40.9 w=20 l=20
X3 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=42.6
X4 n1 B VSS sky130_fd_pr__res_high_po_2p85 l=42.6
X5 B B VSS sky130_fd_pr__res_high_po_2p85 l=42.6
C0 n1 VSS 1.5f
C1 A VIN 0.2f
.ends ldo_core
