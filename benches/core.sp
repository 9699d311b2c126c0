falloff-ldo core alone: V_REF + I_R1 x R1 at every code, trim 1000

* The servo and the error amplifier are ideal here, so that the figure is the core's own:
* the DAC, the mirrors and the resistor ratio.

* SUPPLIES
VIN VIN 0 {vdd}
VREF VREF 0 1.2

* SERVO
* An ideal op amp in place of the servo's own, driving the NMOS follower into the string as
* ldo_servo does, so that the follower draws I_R0 out of M0. Both ideal amplifiers have a
* gain of 1e5 and one pole at 10 Hz, so that each loop crosses near 1 MHz, well below the
* poles of the string and of R1, and the transient steps through the codes without ringing.
ESERVO servo_int 0 VREF VTAP 1e5
RSERVO servo_int fgate 1meg
CSERVO fgate 0 16n
XFOL follower fgate VTOP 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; the follower of ldo_servo
VR0 PBIAS follower 0

* ERROR AMPLIFIER
* Holds FB at V_REF by driving the top of R1.
EEA ea_int 0 VREF FB 1e5
REA ea_int ea_out 1meg
CEA ea_out 0 16n
VR1 ea_out VFB 0

* CASCODE BIAS
* The replica of ldo_bias: a unit and a cascode in series at one unit current.
XPRA pra prc VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.3 L=20 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; replica unit stack, as in ldo_bias
XPRB prb prc pra VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.3 L=20 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; replica unit stack
XPRD prd prc prb VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.3 L=20 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; replica unit stack
XPRC prc prc prd VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.3 L=20 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; replica unit stack, diode at one unit current
XPRK PCAS PCAS prc VIN sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PCAS replica cascode, 4x the unit cascode as in ldo_bias
FPCAS PCAS 0 VR0 0.1

* CODE
* Pulse sources walk the codes, one every 2 us from 1 us, each bit ramping in 20 ns. Their
* edges are breakpoints, so no time step spans an edge and a reading just before it is never
* interpolated across the change (behavioural sources with floor() did that, and read up to
* 0.1% high). The mirror input settles with C/gm of about 0.3 us at code 00001, so a 1 us hold
* read it 0.09% short. A DC sweep put every code of the extracted netlist on gmin stepping and
* took twice as long.
VB4 B4 0 PULSE(0 {vdd} 33u 20n 20n 31.98u 64u)
VB3 B3 0 PULSE(0 {vdd} 17u 20n 20n 15.98u 32u)
VB2 B2 0 PULSE(0 {vdd} 9u 20n 20n 7.98u 16u)
VB1 B1 0 PULSE(0 {vdd} 5u 20n 20n 3.98u 8u)
VB0 B0 0 PULSE(0 {vdd} 3u 20n 20n 1.98u 4u)
VBB4 BB4 0 PULSE({vdd} 0 33u 20n 20n 31.98u 64u)
VBB3 BB3 0 PULSE({vdd} 0 17u 20n 20n 15.98u 32u)
VBB2 BB2 0 PULSE({vdd} 0 9u 20n 20n 7.98u 16u)
VBB1 BB1 0 PULSE({vdd} 0 5u 20n 20n 3.98u 8u)
VBB0 BB0 0 PULSE({vdd} 0 3u 20n 20n 1.98u 4u)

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

* OPERATING POINT
* Starting values of the loops and the bias at code 00000, the bias from VIN. On Magic's
* extraction with resistance (make core-rc) the operating point failed without them, after
* gmin and source stepping had both given up.
.nodeset v(VTAP)=1.2 v(FB)=1.2 v(VTOP)=1.21 v(fgate)=2.48 v(servo_int)=2.48
.nodeset v(ea_out)=2.0 v(VFB)=2.0 v(ea_int)=18
.nodeset v(PBIAS)={vdd-2.67} v(follower)={vdd-2.67} v(prc)={vdd-2.67} v(PCAS)={vdd-4.34}

.control
set num_threads=1
save v(VFB) i(VR1) i(VR0)
tran 10n 65u 0 100n

* Each code is read 20 ns before the next edge.
let vout = vector(32)
let ratio = vector(32)
let index = 0
while index lt 32
  let at = 1u + (index + 1) * 2u - 20n
  meas tran level find v(VFB) at=$&at
  meas tran out find i(VR1) at=$&at
  meas tran string find i(VR0) at=$&at
  let vout[index] = level
  let ratio[index] = out / string
  let index = index + 1
end
let target = 2.0 + 0.05 * vector(32)
let error = 100 * abs(vout / target - 1)
let error_pct = vecmax(error)
let ratio_11111 = ratio[31]
let worst = 0
let index = 0
while index lt 32
  if error[index] ge error_pct
    let worst = index
  end
  let index = index + 1
end
let vout_00000 = vout[0]
let vout_11111 = vout[31]
echo "vout_00000_v = $&vout_00000"
echo "vout_11111_v = $&vout_11111"
echo "worst_code = $&worst"
echo "ratio_11111 = $&ratio_11111"
echo "error_pct = $&error_pct"
.endc

.end
