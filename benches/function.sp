falloff-ldo function: start-up at codes 00000 and 11111 from EN and from a VIN ramp, then codes 00000, 10000 and 11111 at 1 mA

.include ../spice/ldo.spice

.param ramp=0 start_code=0
.param vccd_edge=5n

* SUPPLIES
* ramp=0: VIN is up from the start and EN rises at 1 us.
* ramp=1: EN is high from the start and VIN ramps from 0 in 10 us from 1 us.
VIN VIN_SRC 0 PWL(0 {vdd*(1-ramp)} 1u {vdd*(1-ramp)} 11u {vdd})
RVIN VIN_SRC VIN 0.2
VCCD VCCD 0 {vccd}

* REFERENCE
VREF_SRC VREF_SRC 0 1.2
RVREF VREF_SRC VREF 1k

* LOGIC PINS
* start_code=1 holds code 11111 from the start. Otherwise the code walks 00000, 10000, 11111.
VEN EN_SRC 0 PWL(0 {vccd*ramp} 1u {vccd*ramp} {1u+vccd_edge} {vccd})
REN EN_SRC EN 1k
VC4 C4_SRC 0 PWL(0 {vccd*start_code} 22u {vccd*start_code} {22u+vccd_edge} {vccd})
VC3 C3_SRC 0 PWL(0 {vccd*start_code} 32u {vccd*start_code} {32u+vccd_edge} {vccd})
VC2 C2_SRC 0 PWL(0 {vccd*start_code} 32u {vccd*start_code} {32u+vccd_edge} {vccd})
VC1 C1_SRC 0 PWL(0 {vccd*start_code} 32u {vccd*start_code} {32u+vccd_edge} {vccd})
VC0 C0_SRC 0 PWL(0 {vccd*start_code} 32u {vccd*start_code} {32u+vccd_edge} {vccd})
RC4 C4_SRC CODE4 1k
RC3 C3_SRC CODE3 1k
RC2 C2_SRC CODE2 1k
RC1 C1_SRC CODE1 1k
RC0 C0_SRC CODE0 1k
VT3 T3_SRC 0 {vccd}
VT2 T2_SRC 0 0
VT1 T1_SRC 0 0
VT0 T0_SRC 0 0
RT3 T3_SRC TRIM3 1k
RT2 T2_SRC TRIM2 1k
RT1 T1_SRC TRIM1 1k
RT0 T0_SRC TRIM0 1k

* LOAD
* A 1 mA sink that fades out below 0.2 V, so the load cannot pull VOUT below ground during start-up.
BLOAD VOUT 0 I = {1m} * tanh(max(v(VOUT), 0) / 0.2)

XDUT VIN VCCD 0 VREF EN CODE4 CODE3 CODE2 CODE1 CODE0 TRIM3 TRIM2 TRIM1 TRIM0 VOUT ldo

* UNIT CURRENT METER
* A nominal unit stack outside the regulator, its gate following PBIAS, reads what a unit carries.
BUNIT unit_gate 0 V = v(XDUT.PBIAS)
VUNIT unit_drain 0 1
XUA unit_a unit_gate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.3 L=20 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; as the core's unit stack
XUB unit_b unit_gate unit_a VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.3 L=20 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; as the core's unit stack
XUC unit_c unit_gate unit_b VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.3 L=20 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; as the core's unit stack
XUD unit_drain unit_gate unit_c VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.3 L=20 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; as the core's unit stack

.control
set num_threads=1
save v(VOUT) v(VIN) v(EN) v(XDUT.FB) v(XDUT.XBIAS.SU) i(VUNIT)

* START-UP FROM EN AT CODE 00000, THEN THE THREE CODES
tran 5n 42u 0 20n
meas tran v00000 avg v(VOUT) from=21u to=22u
meas tran v10000 avg v(VOUT) from=31u to=32u
meas tran v11111 avg v(VOUT) from=41u to=42u
let e00000 = 100 * abs(v00000 / 2.0 - 1)
let e10000 = 100 * abs(v10000 / 2.8 - 1)
let e11111 = 100 * abs(v11111 / 3.55 - 1)
let error_pct = max(max(e00000, e10000), e11111)
echo "v00000_v = $&v00000"
echo "v10000_v = $&v10000"
echo "v11111_v = $&v11111"
echo "error_pct = $&error_pct"
write function_en_c00000.raw v(VOUT) v(EN) v(VIN) v(XDUT.FB) v(XDUT.XBIAS.SU) i(VUNIT)

* START-UP FROM EN AT CODE 11111
* The start-up records take steps of up to 50 ns, which moved start-up by at most 0.3 us against
* 20 ns at tt and ss_hot and saves about a third of the bench's time.
alterparam start_code=1
reset
tran 5n 22u 0 50n
write function_en_c11111.raw v(VOUT) v(EN) v(VIN) v(XDUT.FB) v(XDUT.XBIAS.SU) i(VUNIT)

* START-UP FROM A VIN RAMP AT BOTH CODES
alterparam ramp=1
reset
tran 5n 22u 0 50n
write function_ramp_c11111.raw v(VOUT) v(EN) v(VIN) v(XDUT.FB) v(XDUT.XBIAS.SU) i(VUNIT)
alterparam start_code=0
reset
tran 5n 22u 0 50n
write function_ramp_c00000.raw v(VOUT) v(EN) v(VIN) v(XDUT.FB) v(XDUT.XBIAS.SU) i(VUNIT)
.endc

.end
