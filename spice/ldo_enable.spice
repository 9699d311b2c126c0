.subckt ldo_enable VIN VCCD VSS ENI EN_H EN_HB

* VCCD DETECTOR
* DET rises to VIN whenever VCCD is below the threshold of XMD, whatever state the EN latch holds.
* A DC sweep of VCCD with ENI high (schematic) releases EN_H at 0.84 to 1.11 V across the corners.
XMW1 VIN VSS W1 VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, under 1 uA
XMW2 W1 VSS W2 VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, under 1 uA
XMW3 W2 VSS W3 VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, under 1 uA
XMW4 W3 VSS W4 VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, under 1 uA
XMW5 W4 VSS W5 VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, under 1 uA
XMW6 W5 VSS W6 VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, under 1 uA
XMW7 W6 VSS W7 VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, under 1 uA
XMW8 W7 VSS DET VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, under 1 uA
* The gate capacitor lifts DET with VIN at power-up, before the weak pull-up can, so a VIN ramp
* with VCCD absent never passes a random EN latch through.
XMC VIN DET VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about ten times the other load on DET
XMD DET VCCD S1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; trips near one threshold of VCCD
XME S1 ENI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; no current from VIN while disabled

* DETECTOR OUTPUT
XMI1 DETB DET VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the gate pair below
XMI2 DETB DET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives the gate pair below

* GATE
XMA1 NX ENI VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the output stages
XMA2 NX DETB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the output stages
XMA3 NX ENI S2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, twice unit width
XMA4 S2 DETB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, twice unit width

* OUTPUTS
XMH1 EN_H NX VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1 pF of gates
XMH2 EN_H NX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1 pF of gates
XMB1 NY NX VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives XMB3 and XMB4
XMB2 NY NX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives XMB3 and XMB4
XMB3 EN_HB NY VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1 pF of gates
XMB4 EN_HB NY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1 pF of gates

.ends ldo_enable
