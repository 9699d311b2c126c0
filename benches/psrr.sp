falloff-ldo supply rejection at 100 kHz, 2.5 mA, codes 11111 and 00000

.include ../spice/ldo.spice


* SUPPLIES
VIN VIN_SRC 0 {vdd} ac 1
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

* LOAD
ILOAD VOUT 0 2.5m

XDUT VIN VCCD 0 VREF EN CODE4 CODE3 CODE2 CODE1 CODE0 TRIM3 TRIM2 TRIM1 TRIM0 VOUT ldo

.control
set num_threads=1

* CODE 11111
* A circuit that is not regulating rejects the ripple trivially, so no figure is given then.
op
let vout_c11111_v = v(VOUT)
echo "vout_c11111_v = $&vout_c11111_v"
set regulating = 0
if abs(vout_c11111_v / 3.55 - 1) lt 0.03
  set regulating = 1
end
ac lin 1 100k 100k
let psrr_db = -db(v(VOUT) / v(VIN))
let ir1_ripple_ua_per_v = 1e6 * abs((v(VOUT) - v(xdut.FB)) / v(VIN) / 50k)
if $regulating
  echo "psrr_db = $&psrr_db"
  echo "ir1_ripple_ua_per_v = $&ir1_ripple_ua_per_v"
else
  echo "error: VOUT is not in regulation at code 11111"
end

* CURVE FOR THE DATASHEET
ac dec 10 1k 100meg
let ripple = v(VOUT) / v(VIN)
write psrr_c11111.raw ripple

* CODE 00000
alter vc4 dc=0
alter vc3 dc=0
alter vc2 dc=0
alter vc1 dc=0
alter vc0 dc=0
op
let vout_c00000_v = v(VOUT)
echo "vout_c00000_v = $&vout_c00000_v"
set regulating = 0
if abs(vout_c00000_v / 2.0 - 1) lt 0.03
  set regulating = 1
end
ac lin 1 100k 100k
let psrr_c00000_db = -db(v(VOUT) / v(VIN))
if $regulating
  echo "psrr_c00000_db = $&psrr_c00000_db"
else
  echo "error: VOUT is not in regulation at code 00000"
end
.endc

.end
