falloff-ldo quiescent current: code 11111, no load, from a transient

.include ../spice/ldo.spice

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
VC4 C4_SRC 0 {vccd}
VC3 C3_SRC 0 {vccd}
VC2 C2_SRC 0 {vccd}
VC1 C1_SRC 0 {vccd}
VC0 C0_SRC 0 {vccd}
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

XDUT VIN VCCD 0 VREF EN CODE4 CODE3 CODE2 CODE1 CODE0 TRIM3 TRIM2 TRIM1 TRIM0 VOUT ldo

.control
set num_threads=1
save v(VOUT) i(VIN) i(VCCD)
tran 5n 12u 0 20n
meas tran ivin avg i(VIN) from=10u to=12u
meas tran ivccd avg i(VCCD) from=10u to=12u
meas tran vnoload avg v(VOUT) from=10u to=12u
let iq_ua = -1e6 * (ivin + ivccd)
let ivccd_ua = -1e6 * ivccd
let noload_error_pct = 100 * (vnoload / 3.55 - 1)
echo "iq_ua = $&iq_ua"
echo "ivccd_ua = $&ivccd_ua"
echo "vout_noload_v = $&vnoload"
echo "noload_error_pct = $&noload_error_pct"
.endc

.end
