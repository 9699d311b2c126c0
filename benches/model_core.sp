falloff-ldo core for the model: code map, R1, R_tap and the mirror lag

* The servo and the error amplifier are ideal, as in the core bench. FB is held at V_REF and
* the top of R1 a fixed step above it, so the mirror's current is read without the loop.

.param dv=1.5 edge=5n up=3u down=6u

* SUPPLIES
VIN VIN 0 {vdd} ac 0
VREF VREF 0 1.2

* SERVO
ESERVO servo_int 0 VREF VTAP 1e5
RSERVO servo_int fgate 1meg
CSERVO fgate 0 16n
XFOL follower fgate VTOP 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; the follower of ldo_servo
VR0 PBIAS follower 0

* FEEDBACK NODE
VFBH FB VREF 0 ac 0
VVFB VFB VREF {dv}

* CASCODE BIAS
XPRA pra prc VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.2 L=20 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; replica unit stack, as XPRA of ldo_bias
XPRB prb prc pra VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.2 L=20 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; replica unit stack
XPRD prd prc prb VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.2 L=20 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; replica unit stack
XPRC prc prc prd VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.2 L=20 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; replica unit stack, diode at one unit current
XPRK PCAS PCAS prc VIN sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PCAS replica cascode, 4x the unit cascode as in ldo_bias
FPCAS PCAS 0 VR0 0.1

* CODE
* 00000, then 11111 from 3 us and 00000 again from 6 us
* A pulse source, so that both edges are breakpoints and no time step spans one
VB4 B4 0 PULSE(0 {vdd} {up} {edge} {edge} {down - up - edge} 1)
BB3 B3 0 V = v(B4)
BB2 B2 0 V = v(B4)
BB1 B1 0 V = v(B4)
BB0 B0 0 V = v(B4)
BBB4 BB4 0 V = {vdd} - v(B4)
BBB3 BB3 0 V = {vdd} - v(B4)
BBB2 BB2 0 V = {vdd} - v(B4)
BBB1 BB1 0 V = {vdd} - v(B4)
BBB0 BB0 0 V = {vdd} - v(B4)

* TRIM 1000
VT3 T3 0 {vdd}
VT2 T2 0 0
VT1 T1 0 0
VT0 T0 0 0
VTB3 TB3 0 0
VTB2 TB2 0 {vdd}
VTB1 TB1 0 {vdd}
VTB0 TB0 0 {vdd}

XCORE VIN 0 PBIAS PCAS VTOP VTAP FB VFB B4 B3 B2 B1 B0 BB4 BB3 BB2 BB1 BB0
+ T3 T2 T1 T0 TB3 TB2 TB1 TB0 ldo_core

.control
set num_threads=1
save i(VFBH) i(VVFB) i(VR0) v(B4) v(VFB) v(FB)
tran 5n 9u 0 20n
let mirror = -i(VFBH) - i(VVFB)
let string = i(VR0)
let r1 = (v(FB) - v(VFB)) / i(VVFB)
write model_core_step.raw mirror string r1 v(B4)

* FB capacitance of the core at code 00000
alter VFBH acmag=1
ac dec 5 1meg 10meg
let fb_current = -i(VFBH)
write model_core_fb.raw fb_current

* I_R1 ripple from VIN at code 00000, with FB and VFB held
alter VFBH acmag=0
alter VIN acmag=1
ac dec 10 10k 1meg
let ripple = -i(VFBH) - i(VVFB)
write model_core_ripple.raw ripple
.endc

.end
