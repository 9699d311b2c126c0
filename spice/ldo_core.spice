.subckt ldo_core VIN VSS PBIAS PCAS VTOP VTAP FB VFB B4 B3 B2 B1 B0 BB4 BB3 BB2 BB1 BB0
+ T3 T2 T1 T0 TB3 TB2 TB1 TB0

* M0 REFERENCE DIODE
* Ten unit stacks, so that I_R0 averages ten mismatch draws as the DAC does.
XM0_1 VIN PBIAS PBIAS ldo_core_stack
XM0_2 VIN PBIAS PBIAS ldo_core_stack
XM0_3 VIN PBIAS PBIAS ldo_core_stack
XM0_4 VIN PBIAS PBIAS ldo_core_stack
XM0_5 VIN PBIAS PBIAS ldo_core_stack
XM0_6 VIN PBIAS PBIAS ldo_core_stack
XM0_7 VIN PBIAS PBIAS ldo_core_stack
XM0_8 VIN PBIAS PBIAS ldo_core_stack
XM0_9 VIN PBIAS PBIAS ldo_core_stack
XM0_10 VIN PBIAS PBIAS ldo_core_stack

* FIXED 16
* The fixed units keep an idle steering pair, so every unit sees the same drain.
XUF_1 VIN VSS PBIAS PCAS VIN VSS nin ndump ldo_core_unit
XUF_2 VIN VSS PBIAS PCAS VIN VSS nin ndump ldo_core_unit
XUF_3 VIN VSS PBIAS PCAS VIN VSS nin ndump ldo_core_unit
XUF_4 VIN VSS PBIAS PCAS VIN VSS nin ndump ldo_core_unit
XUF_5 VIN VSS PBIAS PCAS VIN VSS nin ndump ldo_core_unit
XUF_6 VIN VSS PBIAS PCAS VIN VSS nin ndump ldo_core_unit
XUF_7 VIN VSS PBIAS PCAS VIN VSS nin ndump ldo_core_unit
XUF_8 VIN VSS PBIAS PCAS VIN VSS nin ndump ldo_core_unit
XUF_9 VIN VSS PBIAS PCAS VIN VSS nin ndump ldo_core_unit
XUF_10 VIN VSS PBIAS PCAS VIN VSS nin ndump ldo_core_unit
XUF_11 VIN VSS PBIAS PCAS VIN VSS nin ndump ldo_core_unit
XUF_12 VIN VSS PBIAS PCAS VIN VSS nin ndump ldo_core_unit
XUF_13 VIN VSS PBIAS PCAS VIN VSS nin ndump ldo_core_unit
XUF_14 VIN VSS PBIAS PCAS VIN VSS nin ndump ldo_core_unit
XUF_15 VIN VSS PBIAS PCAS VIN VSS nin ndump ldo_core_unit
XUF_16 VIN VSS PBIAS PCAS VIN VSS nin ndump ldo_core_unit

* BIT 4
XU4_1 VIN VSS PBIAS PCAS B4 BB4 nin ndump ldo_core_unit
XU4_2 VIN VSS PBIAS PCAS B4 BB4 nin ndump ldo_core_unit
XU4_3 VIN VSS PBIAS PCAS B4 BB4 nin ndump ldo_core_unit
XU4_4 VIN VSS PBIAS PCAS B4 BB4 nin ndump ldo_core_unit
XU4_5 VIN VSS PBIAS PCAS B4 BB4 nin ndump ldo_core_unit
XU4_6 VIN VSS PBIAS PCAS B4 BB4 nin ndump ldo_core_unit
XU4_7 VIN VSS PBIAS PCAS B4 BB4 nin ndump ldo_core_unit
XU4_8 VIN VSS PBIAS PCAS B4 BB4 nin ndump ldo_core_unit
XU4_9 VIN VSS PBIAS PCAS B4 BB4 nin ndump ldo_core_unit
XU4_10 VIN VSS PBIAS PCAS B4 BB4 nin ndump ldo_core_unit
XU4_11 VIN VSS PBIAS PCAS B4 BB4 nin ndump ldo_core_unit
XU4_12 VIN VSS PBIAS PCAS B4 BB4 nin ndump ldo_core_unit
XU4_13 VIN VSS PBIAS PCAS B4 BB4 nin ndump ldo_core_unit
XU4_14 VIN VSS PBIAS PCAS B4 BB4 nin ndump ldo_core_unit
XU4_15 VIN VSS PBIAS PCAS B4 BB4 nin ndump ldo_core_unit
XU4_16 VIN VSS PBIAS PCAS B4 BB4 nin ndump ldo_core_unit

* BIT 3
XU3_1 VIN VSS PBIAS PCAS B3 BB3 nin ndump ldo_core_unit
XU3_2 VIN VSS PBIAS PCAS B3 BB3 nin ndump ldo_core_unit
XU3_3 VIN VSS PBIAS PCAS B3 BB3 nin ndump ldo_core_unit
XU3_4 VIN VSS PBIAS PCAS B3 BB3 nin ndump ldo_core_unit
XU3_5 VIN VSS PBIAS PCAS B3 BB3 nin ndump ldo_core_unit
XU3_6 VIN VSS PBIAS PCAS B3 BB3 nin ndump ldo_core_unit
XU3_7 VIN VSS PBIAS PCAS B3 BB3 nin ndump ldo_core_unit
XU3_8 VIN VSS PBIAS PCAS B3 BB3 nin ndump ldo_core_unit

* BIT 2
XU2_1 VIN VSS PBIAS PCAS B2 BB2 nin ndump ldo_core_unit
XU2_2 VIN VSS PBIAS PCAS B2 BB2 nin ndump ldo_core_unit
XU2_3 VIN VSS PBIAS PCAS B2 BB2 nin ndump ldo_core_unit
XU2_4 VIN VSS PBIAS PCAS B2 BB2 nin ndump ldo_core_unit

* BIT 1
XU1_1 VIN VSS PBIAS PCAS B1 BB1 nin ndump ldo_core_unit
XU1_2 VIN VSS PBIAS PCAS B1 BB1 nin ndump ldo_core_unit

* BIT 0
XU0_1 VIN VSS PBIAS PCAS B0 BB0 nin ndump ldo_core_unit

* DUMP
* Units steered away from the mirror run into this diode, which sits within a few hundred mV
* of nin. While both switches of a pair conduct at a code edge, nin then only shares charge
* with it. A dump to VSS pulled nin from 1.27 to 0.64 V at every edge and VOUT fell by up to 1 V.
XND ndump ndump VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; W/L 3, near the V_GS of nin at half the DAC current
* A small standing current keeps the diode conducting at code 11111, where no unit is dumped.
* Left at zero current the node floated, and the operating point needed source stepping.
XNDK ndump PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 1 uA

* MIRROR CASCODE BIAS
XUC VIN PBIAS ucs ldo_core_stack
XUCK ncas VSS ucs VIN sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a closed switch, drawn as the unit cascode
* The lower device runs in triode and sets x1 and x2, so they follow the mirror overdrive over temperature.
XNCA nca ncas VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=17 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; triode, about 0.65 V at 1 uA
XNCB ncas ncas nca VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; same current density as the mirror cascodes

* UNITY MIRROR
* Six fingers a side, drawn ABBA with the output side.
XN1_1 x1 nin VSS ldo_core_finger
XN1_2 x1 nin VSS ldo_core_finger
XN1_3 x1 nin VSS ldo_core_finger
XN1_4 x1 nin VSS ldo_core_finger
XN1_5 x1 nin VSS ldo_core_finger
XN1_6 x1 nin VSS ldo_core_finger
XN2_1 x2 nin VSS ldo_core_finger
XN2_2 x2 nin VSS ldo_core_finger
XN2_3 x2 nin VSS ldo_core_finger
XN2_4 x2 nin VSS ldo_core_finger
XN2_5 x2 nin VSS ldo_core_finger
XN2_6 x2 nin VSS ldo_core_finger
XN1C_1 nin ncas x1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; cascode finger, 40 um in all for headroom at ff_hot
XN1C_2 nin ncas x1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; cascode finger, 40 um in all for headroom at ff_hot
XN1C_3 nin ncas x1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; cascode finger, 40 um in all for headroom at ff_hot
XN1C_4 nin ncas x1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; cascode finger, 40 um in all for headroom at ff_hot
XN2C_1 FB ncas x2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches XN1C
XN2C_2 FB ncas x2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches XN1C
XN2C_3 FB ncas x2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches XN1C
XN2C_4 FB ncas x2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches XN1C

* R0 AND TRIM STRING
* Every resistor is the same 5 kOhm unit, so R1/R_tap is a ratio of counts.
XR0_1 r0_1 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XR0_2 r0_2 r0_1 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XR0_3 r0_3 r0_2 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XR0_4 r0_4 r0_3 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XR0_5 r0_5 r0_4 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XR0_6 r0_6 r0_5 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XR0_7 r0_7 r0_6 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XR0_8 r0_8 r0_7 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XR0_9 r0_9 r0_8 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XR0_10 r0_10 r0_9 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XR0_11 r0_11 r0_10 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XR0_12 r0_12 r0_11 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XR0_13 r0_13 r0_12 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XR0_14 r0_14 r0_13 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XR0_15 r0_15 r0_14 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XR0_16 r0_16 r0_15 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XR0_17 r0_17 r0_16 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XR0_18 r0_18 r0_17 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XR0_19 r0_19 r0_18 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XR0_20 r0_20 r0_19 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XR0_21 r0_21 r0_20 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XR0_22 tap0 r0_21 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
* Four units in parallel make each 1.25 kOhm trim step.
XRT1_1 tap1 tap0 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT1_2 tap1 tap0 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT1_3 tap1 tap0 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT1_4 tap1 tap0 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT2_1 tap2 tap1 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT2_2 tap2 tap1 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT2_3 tap2 tap1 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT2_4 tap2 tap1 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT3_1 tap3 tap2 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT3_2 tap3 tap2 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT3_3 tap3 tap2 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT3_4 tap3 tap2 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT4_1 tap4 tap3 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT4_2 tap4 tap3 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT4_3 tap4 tap3 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT4_4 tap4 tap3 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT5_1 tap5 tap4 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT5_2 tap5 tap4 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT5_3 tap5 tap4 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT5_4 tap5 tap4 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT6_1 tap6 tap5 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT6_2 tap6 tap5 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT6_3 tap6 tap5 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT6_4 tap6 tap5 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT7_1 tap7 tap6 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT7_2 tap7 tap6 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT7_3 tap7 tap6 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT7_4 tap7 tap6 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT8_1 tap8 tap7 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT8_2 tap8 tap7 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT8_3 tap8 tap7 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT8_4 tap8 tap7 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT9_1 tap9 tap8 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT9_2 tap9 tap8 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT9_3 tap9 tap8 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT9_4 tap9 tap8 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT10_1 tap10 tap9 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT10_2 tap10 tap9 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT10_3 tap10 tap9 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT10_4 tap10 tap9 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT11_1 tap11 tap10 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT11_2 tap11 tap10 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT11_3 tap11 tap10 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT11_4 tap11 tap10 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT12_1 tap12 tap11 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT12_2 tap12 tap11 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT12_3 tap12 tap11 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT12_4 tap12 tap11 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT13_1 tap13 tap12 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT13_2 tap13 tap12 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT13_3 tap13 tap12 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT13_4 tap13 tap12 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT14_1 tap14 tap13 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT14_2 tap14 tap13 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT14_3 tap14 tap13 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT14_4 tap14 tap13 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT15_1 tap15 tap14 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT15_2 tap15 tap14 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT15_3 tap15 tap14 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XRT15_4 tap15 tap14 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit

* R1
XR1_1 VFB r1_1 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XR1_2 r1_1 r1_2 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XR1_3 r1_2 r1_3 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XR1_4 r1_3 r1_4 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XR1_5 r1_4 r1_5 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XR1_6 r1_5 r1_6 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XR1_7 r1_6 r1_7 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XR1_8 r1_7 r1_8 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XR1_9 r1_8 r1_9 VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit
XR1_10 r1_9 FB VSS sky130_fd_pr__res_high_po w=2.85 l=42.6 ; 5 kOhm unit

* SENSE TREE
* The tree carries no current, so its on-resistance adds no error.
XS0_0L tap0 TB0 s0_0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, carries no current
XS0_0H tap1 T0 s0_0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, carries no current
XS0_1L tap2 TB0 s0_1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, carries no current
XS0_1H tap3 T0 s0_1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, carries no current
XS0_2L tap4 TB0 s0_2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, carries no current
XS0_2H tap5 T0 s0_2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, carries no current
XS0_3L tap6 TB0 s0_3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, carries no current
XS0_3H tap7 T0 s0_3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, carries no current
XS0_4L tap8 TB0 s0_4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, carries no current
XS0_4H tap9 T0 s0_4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, carries no current
XS0_5L tap10 TB0 s0_5 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, carries no current
XS0_5H tap11 T0 s0_5 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, carries no current
XS0_6L tap12 TB0 s0_6 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, carries no current
XS0_6H tap13 T0 s0_6 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, carries no current
XS0_7L tap14 TB0 s0_7 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, carries no current
XS0_7H tap15 T0 s0_7 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, carries no current
XS1_0L s0_0 TB1 s1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, carries no current
XS1_0H s0_1 T1 s1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, carries no current
XS1_1L s0_2 TB1 s1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, carries no current
XS1_1H s0_3 T1 s1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, carries no current
XS1_2L s0_4 TB1 s1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, carries no current
XS1_2H s0_5 T1 s1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, carries no current
XS1_3L s0_6 TB1 s1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, carries no current
XS1_3H s0_7 T1 s1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, carries no current
XS2_0L s1_0 TB2 s2_0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, carries no current
XS2_0H s1_1 T2 s2_0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, carries no current
XS2_1L s1_2 TB2 s2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, carries no current
XS2_1H s1_3 T2 s2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, carries no current
XS3_0L s2_0 TB3 VTAP VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, carries no current
XS3_0H s2_1 T3 VTAP VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, carries no current

* FORCE TREE
* I_R0 enters the selected tap through this tree, so the string above it carries no current and
* the follower source sits near V_REF at every trim. Fed at the string top, the follower had
* 9 mV across it at ss, low R, 125 C, 4.5 V and trim 0000, and the servo loop opened.
XF0_0L tap0 TB0 f0_0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; W/L 20, four in series pass I_R0 within 20 mV
XF0_0H tap1 T0 f0_0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries I_R0
XF0_1L tap2 TB0 f0_1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries I_R0
XF0_1H tap3 T0 f0_1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries I_R0
XF0_2L tap4 TB0 f0_2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries I_R0
XF0_2H tap5 T0 f0_2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries I_R0
XF0_3L tap6 TB0 f0_3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries I_R0
XF0_3H tap7 T0 f0_3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries I_R0
XF0_4L tap8 TB0 f0_4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries I_R0
XF0_4H tap9 T0 f0_4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries I_R0
XF0_5L tap10 TB0 f0_5 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries I_R0
XF0_5H tap11 T0 f0_5 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries I_R0
XF0_6L tap12 TB0 f0_6 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries I_R0
XF0_6H tap13 T0 f0_6 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries I_R0
XF0_7L tap14 TB0 f0_7 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries I_R0
XF0_7H tap15 T0 f0_7 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries I_R0
XF1_0L f0_0 TB1 f1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries I_R0
XF1_0H f0_1 T1 f1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries I_R0
XF1_1L f0_2 TB1 f1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries I_R0
XF1_1H f0_3 T1 f1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries I_R0
XF1_2L f0_4 TB1 f1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries I_R0
XF1_2H f0_5 T1 f1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries I_R0
XF1_3L f0_6 TB1 f1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries I_R0
XF1_3H f0_7 T1 f1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries I_R0
XF2_0L f1_0 TB2 f2_0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries I_R0
XF2_0H f1_1 T2 f2_0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries I_R0
XF2_1L f1_2 TB2 f2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries I_R0
XF2_1H f1_3 T2 f2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries I_R0
XF3_0L f2_0 TB3 VTOP VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries I_R0
XF3_0H f2_1 T3 VTOP VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; carries I_R0
.ends ldo_core

* UNIT STACK
* 1 uA. Four 20 um devices in series, because current mismatch at a fixed current falls as 1/L
* and the models stop at L = 20 um. The PBIAS time constant C/gm grows as sqrt(W) L^1.5 and the
* overdrive as sqrt(L/W). W = 2.3 um lowers the M0 drop, so that the follower keeps 0.1 V over its
* V_dsat at ss, low R, 125 C, 4.5 V and trim 0000. 2.2 um left it 0.07 V with the follower at half
* its V_dsat. The start-up time constant grows 7% against 2 um.
.subckt ldo_core_stack VIN PBIAS D
XA a PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.3 L=20 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; V_ov about 1.3 V at 1 uA
XB b PBIAS a VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.3 L=20 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; unit stack
XC c PBIAS b VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.3 L=20 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; unit stack
XD D PBIAS c VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.3 L=20 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; unit stack
.ends ldo_core_stack

* DAC UNIT
.subckt ldo_core_unit VIN VSS PBIAS PCAS ON OFF NIN NDUMP
XS VIN PBIAS s ldo_core_stack
XK d PCAS s VIN sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; narrow, little drain capacitance to VIN
XP d ON NIN VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; long for little leakage at 125 C
XQ d OFF NDUMP VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches XP
.ends ldo_core_unit

* MIRROR FINGER
.subckt ldo_core_finger D G VSS
XA a G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 2 x 20 um long, the units dominate the spread
XC D G a VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; finger stack
.ends ldo_core_finger
