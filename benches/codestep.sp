falloff-ldo code change: 00000 to 11111 and back at 0.5 mA

.include ../spice/ldo.spice

.param vccd_edge=5n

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
VC4 C4_SRC 0 PWL(0 0 2u 0 {2u+vccd_edge} {vccd} 7u {vccd} {7u+vccd_edge} 0)
VC3 C3_SRC 0 PWL(0 0 2u 0 {2u+vccd_edge} {vccd} 7u {vccd} {7u+vccd_edge} 0)
VC2 C2_SRC 0 PWL(0 0 2u 0 {2u+vccd_edge} {vccd} 7u {vccd} {7u+vccd_edge} 0)
VC1 C1_SRC 0 PWL(0 0 2u 0 {2u+vccd_edge} {vccd} 7u {vccd} {7u+vccd_edge} 0)
VC0 C0_SRC 0 PWL(0 0 2u 0 {2u+vccd_edge} {vccd} 7u {vccd} {7u+vccd_edge} 0)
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
save v(VOUT) v(CODE0)
tran 2n 12u 0 5n
write codestep.raw v(VOUT) v(CODE0)
.endc

.end
