.subckt ldo_ea VIN VSS VREF FB VFB VOUT EAOUT IB EN_H

* BIAS FROM IB
XMD IB IB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=22 L=4 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; 10 uA diode
XMT TAIL PT VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=44 L=4 nf=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 ; 20 uA tail
XMBN VBN IB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=22 L=4 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; 10 uA into the sink diode
XMNB VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; sink diode, 1:5 to XMS1 and XMS2
XMCN VCN IB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=11 L=4 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; 5 uA into the cascode diode
XMNC VCN VCN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; weak diode, keeps X1 and X2 near 0.7 V
XMCP VCP VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 5 uA out of the load-cascode diode
XMPC VCP VCP VCPS VIN sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; weak diode, 0.9 V across the loads

* TAIL GATE FILTER
* The tail gate is filtered so that the sinks are biased before the tail at
* enable. With the tail first, X1 rose, the load mirror stayed off and EAOUT was
* pulled down alone, and VOUT overshot its target at enable.
XRT IB PT VSS sky130_fd_pr__res_high_po w=0.69 l=200 ; about 100 kOhm, 0.1 us with XCT
XCT PT VIN sky130_fd_pr__cap_mim_m3_1 W=25 L=25 ; 1.25 pF to VIN, the tail gate stays VIN-referred

* BIAS BYPASS
* The 5 uA cascode bias diodes are too soft to hold their gates. Without these
* capacitors the gate coupling roughly doubled C_EAOUT above a few MHz and cost
* about 10 deg of margin at PGATE (schematic, loop probe at PGATE, tt).
XCBB VBN VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 ; 0.5 pF, VBN is ground-referred
XCBN VCN VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 ; 0.5 pF, VCN is ground-referred
XCBP VCP VIN sky130_fd_pr__cap_mim_m3_1 W=16 L=16 ; 0.5 pF to VIN, VCP is VIN-referred

* INPUT PAIR
XM1 X1 FB TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=30 L=7 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; gm1 55 uS, 210 um2 for offset
XM2 X2 VREF TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=30 L=7 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; matched to XM1

* FOLDED CASCODE
XMS1 X1 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=8 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 ; 50 uA, 400 um2 for offset
XMS2 X2 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=8 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 ; matched to XMS1
XMC1 D1 VCN X1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=1 m=6 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; weak inversion, 0.8 mS at 40 uA
XMC2 EAOUT VCN X2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=1 m=6 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; Cc enters here, node pole near 100 MHz
XMK1 D1 VCP Y1 VIN sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; PMOS cascode, low overdrive for EAOUT swing
XMK2 EAOUT VCP Y2 VIN sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; matched to XMK1
XML1 Y1 D1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=32 L=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 128 um2, mirror pole near 40 MHz
XML2 Y2 D1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=32 L=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; matched to XML1

* COMPENSATION
XCC VOUT X2 sky130_fd_pr__cap_mim_m3_1 W=21 L=21 ; 0.9 pF, gm1/Cc sets the 8.7 MHz crossover
XCE EAOUT VIN sky130_fd_pr__cap_mim_m3_1 W=5 L=5 ; pad, Cc/C_EAOUT about 4 with the parasitics
XCF1 VFB FB sky130_fd_pr__cap_mim_m3_1 W=30 L=25 ; C_ff 3 pF, R1 corner near 170 ns
XCF2 VFB FB sky130_fd_pr__cap_mim_m3_1 W=30 L=25 ; second half of C_ff

* MINIMUM LOAD
* The pass device needs well over 100 uA at no load. With only I_R1 its gm puts
* the inner Cc loop crossover below the regulation loop crossover, and the
* margin falls to 10 to 25 deg (schematic, loop probes, tt).
XMB VOUT VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=34 L=2 nf=1 ad=9.86 as=9.86 pd=68.58 ps=68.58 ; 140 uA, small gate area on VBN

* DISABLE
* VCP is held at VSS while disabled, with its diode cut off, so that the PMOS
* cascodes conduct as soon as the sinks return. A slowly settling VCP let the
* NMOS side pull EAOUT down alone at enable, and VOUT overshot its target.
XMIP ENB EN_H VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; EN_H inverter for the VCP switches
XMIN ENB EN_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; EN_H inverter for the VCP switches
XME3 VCP ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds VCP at VSS while disabled
XME4 VCPS ENB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cuts the VCP diode off while disabled
XME1 EAOUT EN_H VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds the pass device off
XME2 IB EN_H VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; shuts the IB mirror off while disabled
.ends
