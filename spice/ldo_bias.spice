.subckt ldo_bias VIN VSS PBIAS PCAS EN_H EN_HB IB_EA IB_BUF FGATE

* DISABLE
XOFFP PBIAS EN_H VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, carries no current when on
XOFFC PCAS EN_H VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, carries no current when on
XOFFN nb EN_HB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, carries no current when on
XOFFM nbc EN_HB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, carries no current when on

* NMOS REFERENCE
XREFA refa PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.3 L=20 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; one DAC unit, 1 uA
XREFB refb PBIAS refa VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.3 L=20 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; unit stack
XREFC refc PBIAS refb VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.3 L=20 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; unit stack
XREFD nbc PBIAS refc VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.3 L=20 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; unit stack
XNDC nbc nbc nb VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode diode
XNDB nb nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sink diode

* BIAS OUTPUTS
XEAB eab nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=8 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 10 x XNDB
XEAC IB_EA nbc eab VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 10 x XNDC
XBUB bub nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=8 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 10 x XNDB
XBUC IB_BUF nbc bub VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 10 x XNDC

* CASCODE GATE
* A diode-connected unit replica puts prc at PBIAS, and a resistor drops PCAS about 0.75 V below
* it, which splits the headroom between the unit stacks and their cascodes and leaves XUCK out of
* triode at ss_hot and at ff, 125 C, 4.5 V. A PMOS diode drop is at least |V_T|, which left the
* cascodes and XPCS in triode at ss, low R, 125 C and 4.5 V. The drop is V_REF times a resistor
* ratio, so it holds over process and temperature. It costs about 1.8 dB of PSRR at tt against the
* diode (36.0 against 37.8 dB at 4.5 V), which the psrr row can afford.
XPCS PCAS nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA, matched to XNDB
XPRA pra prc VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.3 L=20 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; DAC unit replica
XPRB prb prc pra VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.3 L=20 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; unit stack
XPRD prd prc prb VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.3 L=20 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; unit stack
XPRC prc prc prd VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.3 L=20 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; unit stack, diode
XRPC1 prc rpc1 VSS sky130_fd_pr__res_high_po w=0.35 l=250 ; 750 kOhm in all, 6.25 R_tap
XRPC2 rpc1 rpc2 VSS sky130_fd_pr__res_high_po w=0.35 l=250 ; part of the PCAS drop
XRPC3 rpc2 PCAS VSS sky130_fd_pr__res_high_po w=0.35 l=250 ; part of the PCAS drop

* UNIT COPY
XSNA sna PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.3 L=20 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; one DAC unit, 1 uA
XSNB snb PBIAS sna VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.3 L=20 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; unit stack
XSNC snc PBIAS snb VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.3 L=20 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; unit stack
XSNE det PBIAS snc VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.3 L=20 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; unit stack

* STRING CURRENT COPY
* A tenth of the follower at its current density, into ten times R_tap, carries a tenth of the
* string current wherever FGATE sits. It loads FGATE with its gate only.
XFR rd FGATE rr VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a tenth of XFOL
XRR1 rr rr1 VSS sky130_fd_pr__res_high_po w=0.35 l=300 ; 1.2 MOhm in all, ten times R_tap at trim 1000
XRR2 rr1 rr2 VSS sky130_fd_pr__res_high_po w=0.35 l=300 ; part of the copy's load
XRR3 rr2 rr3 VSS sky130_fd_pr__res_high_po w=0.35 l=300 ; part of the copy's load
XRR4 rr3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300 ; part of the copy's load
* The copy's diode and mirror have the W/L of a unit stack, so that its drain, like the follower's,
* sits one unit V_SG below VIN. A copy that could not starve held the kick on at ss, low R, 125 C on
* a VIN ramp: the kick had pulled PBIAS to the follower's source, the servo drove FGATE high, and
* the copy read 1.5 times the string current against a starved follower. Single devices keep the
* gate capacitance on rd small, since four in series delayed the copy and the kick released at a
* third of the unit current.
XCD rd rd VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.58 L=20 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 ; diode, W/L of the 2.3/80 unit
XCM rn rd VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.58 L=20 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 ; 1:1 into the NMOS diode
XRN rn rn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 nf=1 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode
XRNA det rn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 nf=1 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.35 of the copy, always on
XRNB det rn rnb VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 nf=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.4 more while the kick runs
* The mirror counts equal devices, because the model bins of sky130 follow the total width and a
* ratio of widths across bins is not a ratio of currents. The sinks are short, because in triode
* their channel loads det, and 150 fF of it let the unit current run 30% past the threshold at
* ff_cold before det tripped. The switch sits below them, so that the edges of kb do not couple
* into det, and opens on kb, a stage ahead of su, so that the coupling of kb back into det cannot
* flip the release over again.
XRNS rnb kb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; hysteresis switch

* START-UP
* The kick runs while 0.75 of the string current copy outweighs the unit copy on det, and stops once
* the unit copy passes it. The servo holds the string current near its final value during the kick,
* and det takes a few hundred ns to trip, so the unit current is then close to its final value and
* PBIAS has a short open-loop tail to settle. Once released, 0.35 of the copy opposes the unit copy,
* which then holds det high with about twice the current it needs, so the kick never returns in
* regulation. Both currents are zero before the start, and det then rests low, which starts the
* kick both at the enable and on a VIN ramp with EN high.
XDSET det EN_HB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; det low while disabled
* The first inverter trips near 1 V, so det has little to swing. Its input current difference is a
* fraction of a microampere, and every 10 fF on det delays the release by about 0.1 us.
XDIP kb det VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, sets the low threshold
XDIN kb det VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small gate on det
XDBP db kb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; inverter
XDBN db kb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; inverter
XSUP1 sup db VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NOR of db and EN_HB
XSUP2 su EN_HB sup VIN sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NOR of db and EN_HB
XSUN su db VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NOR of db and EN_HB
XSUOFF su EN_HB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NOR of db and EN_HB
* The lift only starts the follower. At L = 1 um it held VTOP at 1.8 V against the servo at ff_hot,
* the string current copy ran 1.5 times high, and the kick released with the units 25% over.
XLIFT VIN su FGATE VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weaker than XGAIN, so the servo takes FGATE over once biased
* The kick current is set by a resistor, 8 to 18 uA near the final PBIAS, so that a late release
* cannot carry PBIAS far past its operating point. The resistor sits below the switch, to keep
* its capacitance off PBIAS.
XKICK PBIAS su kk VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch
XRK1 kk rk1 VSS sky130_fd_pr__res_high_po w=0.35 l=90 ; 180 kOhm in all
XRK2 rk1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=90 ; part of the kick resistor
* PCAS comes down with PBIAS, so the DAC units turn on during the kick. Left to
* XPCS, it fell only after PBIAS had settled, the units' channel charge pulled
* PBIAS 0.1 to 0.2 V low, and VOUT overshot by 12 to 25% at enable.
XKICKC PCAS su VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pulls 0.3 pF of cascode gates down in tens of ns

.ends ldo_bias
