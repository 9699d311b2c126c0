.subckt ldo_cout VOUT VSS
XC1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=56 ; 56 units of 1.8 pF make 100 pF
.ends
