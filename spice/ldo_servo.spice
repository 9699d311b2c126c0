.subckt ldo_servo VIN VSS VREF VTAP VTOP PBIAS EN_H FGATE

* INPUT STAGE
XTAIL tail PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.3 L=20 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; 4 uA from PBIAS, four units of W/L 2.3/80
XIN1 d1 VTAP tail tail sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 40 um2 for 2 mV offset
XIN2 d2 VREF tail tail sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches XIN1
XLD1 d1 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; high overdrive keeps its offset share small
XLD2 d2 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches XLD1

* SECOND STAGE
XGAIN FGATE d2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; three times XLD2 for no systematic offset
XLOAD FGATE PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=3.45 L=20 nf=1 ad=1.0 as=1.0 pd=7.48 ps=7.48 ; 6 uA from PBIAS, 1.5 times XTAIL

* MILLER COMPENSATION
XCC1 FGATE cc sky130_fd_pr__cap_mim_m3_1 W=22 L=22 ; 1 pF each
XCC2 FGATE cc sky130_fd_pr__cap_mim_m3_1 W=22 L=22 ; second half of the Miller capacitor
XRZ1 cc rz1 VSS sky130_fd_pr__res_high_po w=1.41 l=20 ; about 40 kOhm in all, puts the zero of Cc in the left half-plane
XRZ2 rz1 rz2 VSS sky130_fd_pr__res_high_po w=1.41 l=20 ; part of the zero resistor
XRZ3 rz2 rz3 VSS sky130_fd_pr__res_high_po w=1.41 l=20 ; part of the zero resistor
XRZ4 rz3 rz4 VSS sky130_fd_pr__res_high_po w=1.41 l=20 ; part of the zero resistor
XRZ5 rz4 rz5 VSS sky130_fd_pr__res_high_po w=1.41 l=20 ; part of the zero resistor
XRZ6 rz5 rz6 VSS sky130_fd_pr__res_high_po w=1.41 l=20 ; part of the zero resistor
XRZ7 rz6 rz7 VSS sky130_fd_pr__res_high_po w=1.41 l=20 ; part of the zero resistor
XRZ8 rz7 d2 VSS sky130_fd_pr__res_high_po w=1.41 l=20 ; part of the zero resistor

* FOLLOWER INTO THE STRING
* Ten devices of 2 um, so that its tenth copy XFR in ldo_bias falls in the same model bin.
XFOL PBIAS FGATE VTOP VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; V_dsat about 0.1 V at ss, 125 C, half that of 10/1

* DISABLE
XINVP enb EN_H VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; local inverter, no static current
XINVN enb EN_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; local inverter, no static current
XCLAMP FGATE enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the follower off

.ends ldo_servo
