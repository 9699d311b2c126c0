falloff-ldo core alone: V_REF + I_R1 x R1 at every code, trim 1000

* The servo and the error amplifier are ideal here, so that the figure is the core's own:
* the DAC, the mirrors and the resistor ratio.

* SUPPLIES
VIN VIN 0 {vdd}
VREF VREF 0 1.2

* SERVO
* An ideal op amp in place of the servo's own, driving the NMOS follower into the string as
* ldo_servo does, so that the follower draws I_R0 out of M0.
ESERVO fgate 0 VREF VTAP 1e5
XFOL follower fgate VTOP 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
VR0 PBIAS follower 0

* ERROR AMPLIFIER
* Holds FB at V_REF by driving the top of R1.
EEA ea_out 0 VREF FB 1e5
VR1 ea_out VFB 0

* CASCODE BIAS
* The replica of ldo_bias: a unit and a cascode in series at one unit current.
XPRA pra prc VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=3 L=20 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPRB prb prc pra VIN sky130_fd_pr__pfet_g5v0d10v5 W=3 L=20 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPRD prd prc prb VIN sky130_fd_pr__pfet_g5v0d10v5 W=3 L=20 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPRC prc prc prd VIN sky130_fd_pr__pfet_g5v0d10v5 W=3 L=20 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPRK PCAS PCAS prc VIN sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
FPCAS PCAS 0 VR0 0.1

* CODE
* One DC sweep walks the codes, each bit decoded from the sweep voltage at VIN levels.
VCODE code 0 0
BB4 B4 0 V = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
BB3 B3 0 V = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
BB2 B2 0 V = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
BB1 B1 0 V = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
BB0 B0 0 V = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
BBB4 BB4 0 V = {vdd} - v(B4)
BBB3 BB3 0 V = {vdd} - v(B3)
BBB2 BB2 0 V = {vdd} - v(B2)
BBB1 BB1 0 V = {vdd} - v(B1)
BBB0 BB0 0 V = {vdd} - v(B0)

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
dc vcode 0 31 1
let target = 2.0 + 0.05 * v(code)
let error = 100 * abs(v(VFB) / target - 1)
let error_pct = vecmax(error)
let ratio = i(VR1) / i(VR0)
let ratio_11111 = ratio[31]
let worst = 0
let index = 0
while index lt 32
  if error[index] ge error_pct
    let worst = index
  end
  let index = index + 1
end
let vout_00000 = v(VFB)[0]
let vout_11111 = v(VFB)[31]
echo "vout_00000_v = $&vout_00000"
echo "vout_11111_v = $&vout_11111"
echo "worst_code = $&worst"
echo "ratio_11111 = $&ratio_11111"
echo "error_pct = $&error_pct"
.endc

.end
