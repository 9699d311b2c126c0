.subckt ldo_buffer VIN VSS EAOUT PGATE IB EN_H EN_HB RDY

* SOURCE BIAS
* The source runs at about 0.15 V of overdrive because at no load and ff_hot
* it has only the pass device V_SG across it.
XMD bias bias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 10 uA diode, V_SG 1.15 V at tt
XMS PGATE bias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=140 L=1 nf=1 ad=40.6 as=40.6 pd=280.58 ps=280.58 ; 70 uA, lifts PGATE at 142 to 149 V/us, V_dsat 0.14 V at tt, 0.17 V at ff_hot

* LIMITER BIAS
* A second diode under the bias diode sets IB about 2.3 V below VIN, the gate of the limiter
* of the load copy in ldo_pass, so that the copy stays saturated below its cap.
XMD2 IB IB bias bias sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; same as XMD, in its own well

* FOLLOWER
XMF VSS EAOUT PGATE PGATE sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 0.65 to 0.77 mS at 70 uA, PGATE pole 204 to 283 MHz

* DISABLE
XME1 PGATE EN_H VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PGATE to VIN while disabled, pass device off
XME2 bias EN_H VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; shuts the source mirror off while disabled
XME3 IB EN_H VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; and the limiter

* START-UP HOLD
XHOLD PGATE RDY VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; PGATE to VIN until the EA bias is valid
.ends
