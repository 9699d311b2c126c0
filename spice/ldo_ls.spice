.subckt ldo_ls VIN VCCD VSS IN OUT OUTB

* INPUT COMPLEMENT
XMI1 INB IN VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives one pull-down gate
XMI2 INB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives one pull-down gate

* LATCH
* The pull-downs get only VCCD on their gates against the full VIN on the PMOS, worst at ss, -40 C,
* VIN 5.5 V and VCCD 1.62 V. In the level bench at that point (schematic) the latch still flips with
* the pull-downs at W=0.84 L=0.5 and fails at W=0.42 L=0.5, so W=8 carries about ten times the strength needed.
* The PMOS are kept at L=2 and no longer. At L=4 the high node could not rise past the output
* inverters while ngspice's gmin stepping loaded it, so every shifter and EN_H switched in one gmin
* step, and the operating point at ss_cold took up to 7,500 iterations or fell back on a transient.
XMN1 NB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; overpowers XMP1 from a 1.62 V gate
XMN2 N INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; overpowers XMP2 from a 1.62 V gate
XMP1 NB N VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; narrow so it loses to XMN1
XMP2 N NB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; narrow so it loses to XMN2

* KEEPERS
* Without VCCD neither pull-down conducts, so weak cross-coupled NMOS hold the low node at VSS.
XMK1 NB N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, XMN2 overrides it through N
XMK2 N NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, XMN1 overrides it through NB

* POWER-UP STATE
* With VCCD absent both pull-downs are off and a symmetric latch rises to its metastable point,
* where the output inverters conduct. The two capacitors tip it to OUT low as VIN comes up.
XMCU VIN NB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lifts NB with VIN, twice the node load
XCDN N VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 ; holds N at VSS while VIN rises

* OUTPUT BUFFERS
* Each output follows the latch node on its own side through two inverters, so it falls with the
* fast pull-down and rises with the slow pull-up. Both outputs are then low for a moment at every
* edge, and a DAC steering pair opens before it closes. Driven from the opposite nodes, both
* outputs were high for a few ns, and the pair shorted the mirror input to the dump side.
XMF1 NF N VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on the latch
XMF2 NF N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; light load on the latch
XMF3 NBF NB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as XMF1
XMF4 NBF NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; same as XMF2
XMO1 OUT NF VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 100 fF in a few ns
XMO2 OUT NF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 100 fF in a few ns
XMO3 OUTB NBF VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as XMO1
XMO4 OUTB NBF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as XMO2

.ends ldo_ls
