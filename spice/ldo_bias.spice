.subckt ldo_bias VIN VSS PBIAS PCAS EN_H EN_HB IB_EA IB_BUF FGATE

* DISABLE
XOFFP PBIAS EN_H VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, carries no current when on
XOFFC PCAS EN_H VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, carries no current when on
XOFFN nb EN_HB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, carries no current when on
XOFFM nbc EN_HB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, carries no current when on
XOFFS sn EN_HB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, carries no current when on

* NMOS REFERENCE
XREFA refa PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.2 L=20 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; one DAC unit, 1 uA
XREFB refb PBIAS refa VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.2 L=20 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; unit stack
XREFC refc PBIAS refb VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.2 L=20 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; unit stack
XREFD nbc PBIAS refc VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.2 L=20 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; unit stack
XNDC nbc nbc nb VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode diode
XNDB nb nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sink diode

* BIAS OUTPUTS
XEAB eab nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=8 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 10 x XNDB
XEAC IB_EA nbc eab VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 10 x XNDC
XBUB bub nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=8 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 10 x XNDB
XBUC IB_BUF nbc bub VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 10 x XNDC

* CASCODE GATE
* A unit replica and a cascode replica in series set PCAS, so that the DAC units
* see the same source-drain voltage as the M0 diode.
XPCS PCAS nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA, no cascode because PCAS falls to 0.6 V at ss_cold
XPRA pra prc VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.2 L=20 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; DAC unit replica
XPRB prb prc pra VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.2 L=20 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; unit stack
XPRD prd prc prb VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.2 L=20 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; unit stack
XPRC prc prc prd VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.2 L=20 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; unit stack, diode
XPRK PCAS PCAS prc VIN sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four unit cascodes wide, so PCAS sits higher and the unit cascodes get headroom

* START-UP
* SU rises through the weak pull-up, lifts the follower gate and pulls PBIAS
* down until a unit copy carries current, then the sense sink holds SU low.
* The PBIAS pull-down is needed because I_R0 alone slews the unit gates at
* about 0.5 V/us, which a 10 us VIN ramp cancels.
XSUP1 VIN EN_HB sup1 VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 1.4 uA
XSUP2 sup1 EN_HB sup2 VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pull-up stack
XSUP3 sup2 EN_HB su VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pull-up stack
XSNA sna PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.2 L=20 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; one DAC unit, 1 uA
XSNB snb PBIAS sna VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.2 L=20 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; unit stack
XSNC snc PBIAS snb VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.2 L=20 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; unit stack
XSNE sn PBIAS snc VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.2 L=20 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; unit stack
XSND sn sn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small node, so the release is quick
* A large sense gate on SN delayed the release by about 0.2 us, and at ff_cold
* the kick then left PBIAS 0.2 V below its operating point.
XSENSE su sn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3 uA at full current, releases near half of it
XSUOFF su EN_HB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch
XLIFT VIN su FGATE VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; the string limits the lift to about 10 uA
XKICK PBIAS su VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 40 uA, slews the unit gates
* PCAS comes down with PBIAS, so the DAC units turn on during the kick. Left to
* XPCS, it fell only after PBIAS had settled, the units' channel charge pulled
* PBIAS 0.1 to 0.2 V low, and VOUT overshot by 12 to 25% at enable.
XKICKC PCAS su VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pulls 0.3 pF of cascode gates down in tens of ns

.ends ldo_bias
