.subckt ldo_ea VIN VSS VREF FB VFB VOUT EAOUT IB EN_H RDY TAIL

* BIAS FROM IB
XMD IB IB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=22 L=4 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; 10 uA diode
* The TAIL port also takes a copy of the pass current from ldo_pass, so gm1 and the regulation
* crossover follow the load. At no load the inner Cc loop is slow, and a fixed 20 uA tail left 37 deg.
XMT TAIL PT VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=26.4 L=4 nf=1 ad=7.656 as=7.656 pd=53.38 ps=53.38 ; 12 uA fixed part
XMBN VBN IB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=22 L=4 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; 10 uA into the sink diode
XMNB VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; sink diode, 1:6 to XMS1 and XMS2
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
XM1 X1 FB TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=28 L=7.5 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 ; 210 um2 for offset, W/L sets the no-load crossover
XM2 X2 VRS TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=28 L=7.5 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 ; matched to XM1

* FOLDED CASCODE
XMS1 X1 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=60 L=8 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; 60 uA, keeps the cascode pole with the loaded tail
XMS2 X2 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=60 L=8 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; matched to XMS1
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
XMB VOUT VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=24 L=2 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; 100 uA, small gate area on VBN

* START-UP HOLD
* RDY stays low, and holds EAOUT and PGATE at VIN, until the sinks carry about
* half their current. During a VIN ramp the bias arrives late, after the
* reference has started; unheld, EAOUT floated low and VOUT followed VIN.
* The pull-up gates sit at VSS; switched with the enable, the inner nodes of
* the stack kicked to -10 V and the transient stopped at ss_hot. XOKN is off
* while disabled, so the stack draws nothing then.
* The pull-up spans 1.7 times over the corners while the sink follows 1/R, so the sink is sized
* for 1.7 times the pull-up at ff, high R, -40 C and 5.5 V, where three pull-up devices left 1.05.
XOKU1 VIN VSS ok1 VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, about 1 uA
XOKU2 ok1 VSS ok2 VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pull-up stack
XOKU3 ok2 VSS ok3 VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pull-up stack
XOKU4 ok3 VSS OK VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pull-up stack
XOKN OK VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 5 uA at full bias, trips near a fifth
XOKD OK EN_H VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; OK at VIN while disabled
XRDP RDY OK VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, few uA when on
XRDN RDY OK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; inverter pull-down
XRDR RDY ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; RDY low while disabled
XRDC RDY VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 ; 0.2 pF to VSS, keeps RDY low through a VIN ramp
XHOLD EAOUT RDY VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; outruns the saturated EA sink

* SOFT START
* The reference of the EA rises from VSS once RDY is up, so that VOUT rises
* from I_R1*R1 to its target with the loop in regulation. Released at once, the
* saturated loop overshot its target at ff_hot. VREF carries no DC current:
* the series switch opens while the bias is not valid.
XSSS VREF RDY vrs1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; no VREF current during the hold
XRS1 vrs1 vrs2 VSS sky130_fd_pr__res_high_po w=0.69 l=200 ; about 100 kOhm
XRS2 vrs2 vrs3 VSS sky130_fd_pr__res_high_po w=0.69 l=200 ; about 100 kOhm
XRS3 vrs3 vrs4 VSS sky130_fd_pr__res_high_po w=0.69 l=200 ; about 100 kOhm
XRS4 vrs4 VRS VSS sky130_fd_pr__res_high_po w=0.69 l=200 ; 400 kOhm in all, 0.4 us with XCS
XCS VRS VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 ; 1 pF, VREF is ground-referred
XSSD VRS OK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; empties XCS during the hold, long for low leakage
* The filter alone leaves VRS soft above 1 MHz: the gate of XM2 couples the
* tail into it and cost 1.3 MHz of crossover. A bypass shorts it once it has settled.
XBYP VREF RD2 VRS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 1 kOhm, VRS a hard AC ground
XRD2A RD2 OK rd2a VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 1.4 uA, sets the bypass delay
XRD2B rd2a OK rd2b VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pull-up stack
XRD2P rd2b OK VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pull-up stack
XRD2N RD2 OK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; RD2 low during the hold
XRD2R RD2 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; RD2 low while disabled
XRD2C RD2 VSS sky130_fd_pr__cap_mim_m3_1 W=35 L=35 ; 2.5 pF, bypass 2 to 8 us after the release, once VRS has settled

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
