falloff-ldo code staircase: 00000 up to 11111 and back down, one step every 2 us at 0.5 mA

.include ../spice/ldo.spice

.param vccd_edge=5n start=10u hold=2u

* STAIRCASE
* Step n holds code n up to 31 and 62 - n after it. Each bit ramps to its new level in vccd_edge.
.func step_at(t) {min(floor(max(t - start, 0) / hold), 62)}
.func code_of(n) {n - 2 * max(n - 31, 0)}
.func bit_of(c, w) {floor(c / w + 0.01) - 2 * floor(c / (2 * w) + 0.01)}
.func ramp_at(t) {min((max(t - start, 0) - step_at(t) * hold) / vccd_edge, 1)}
.func level(t, w) {bit_of(code_of(max(step_at(t) - 1, 0)), w) + (bit_of(code_of(step_at(t)), w) - bit_of(code_of(max(step_at(t) - 1, 0)), w)) * ramp_at(t)}

* SUPPLIES
VIN VIN_SRC 0 {vdd}
RVIN VIN_SRC VIN 0.2
VCCD VCCD 0 {vccd}

* REFERENCE
VREF_SRC VREF_SRC 0 1.2
RVREF VREF_SRC VREF 1k

* LOGIC PINS
VEN EN_SRC 0 {vccd}
REN EN_SRC EN 1k
BC4 C4_SRC 0 V = {vccd} * level(time, 16)
BC3 C3_SRC 0 V = {vccd} * level(time, 8)
BC2 C2_SRC 0 V = {vccd} * level(time, 4)
BC1 C1_SRC 0 V = {vccd} * level(time, 2)
BC0 C0_SRC 0 V = {vccd} * level(time, 1)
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
* The sink fades out below 0.2 V, so that it cannot pull VOUT below ground while Newton searches
* with the pass device off. At 2.5 mA an ideal sink did, and the operating point fell back on a transient.
BLOAD VOUT 0 I = {0.5m} * tanh(max(v(VOUT), 0) / 0.2)

XDUT VIN VCCD 0 VREF EN CODE4 CODE3 CODE2 CODE1 CODE0 TRIM3 TRIM2 TRIM1 TRIM0 VOUT ldo

.control
set num_threads=1
save v(VOUT) v(CODE4) v(CODE0)
tran 5n 136u 0 20n
write staircase.raw v(VOUT) v(CODE4) v(CODE0)
.endc

.end
