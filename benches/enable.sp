falloff-ldo enable and VCCD cases: quick re-enable, disabled current, VCCD loss, VIN before VCCD

.include ../spice/ldo.spice

* case=1: regulating at 2.5 mA, EN low for 0.5 us, back high, then low again.
* case=2: regulating at 2.5 mA, VCCD collapses while EN is still asserted by the host.
* case=3: VIN ramps up in 10 us with VCCD absent.
.param case=1
.param supply_first={case == 3 ? 0 : 1}
.param vccd_kept={case == 1 ? 1 : 0}
.param en_gap={case == 1 ? 0 : 1}

* SUPPLIES
VIN VIN_SRC 0 PWL(0 {vdd*supply_first} 1u {vdd*supply_first} 11u {vdd})
RVIN VIN_SRC VIN 0.2
VCCD VCCD 0 PWL(0 {vccd*supply_first} 3u {vccd*supply_first} 3.5u {vccd*vccd_kept})

* REFERENCE
VREF_SRC VREF_SRC 0 1.2
RVREF VREF_SRC VREF 1k

* LOGIC PINS
* Host logic runs from VCCD, so every pin follows it down. The pwl() of a B source keeps the
* slope of its last segment, so it ends on a flat point.
BEN EN_SRC 0 V = v(VCCD) * pwl(time, 0, 1, 3u, 1, 3.005u, {en_gap}, 3.5u, {en_gap}, 3.505u, 1, 14u, 1, 14.005u, {en_gap}, 1, {en_gap})
REN EN_SRC EN 1k
BC4 C4_SRC 0 V = v(VCCD)
BC3 C3_SRC 0 V = v(VCCD)
BC2 C2_SRC 0 V = v(VCCD)
BC1 C1_SRC 0 V = v(VCCD)
BC0 C0_SRC 0 V = v(VCCD)
RC4 C4_SRC CODE4 1k
RC3 C3_SRC CODE3 1k
RC2 C2_SRC CODE2 1k
RC1 C1_SRC CODE1 1k
RC0 C0_SRC CODE0 1k
BT3 T3_SRC 0 V = v(VCCD)
VT2 T2_SRC 0 0
VT1 T1_SRC 0 0
VT0 T0_SRC 0 0
RT3 T3_SRC TRIM3 1k
RT2 T2_SRC TRIM2 1k
RT1 T1_SRC TRIM1 1k
RT0 T0_SRC TRIM0 1k

* LOAD
* A 2.5 mA sink that fades out below 0.2 V, so that it cannot hold VOUT below ground once disabled.
BLOAD VOUT 0 I = {2.5m} * tanh(max(v(VOUT), 0) / 0.2)

XDUT VIN VCCD 0 VREF EN CODE4 CODE3 CODE2 CODE1 CODE0 TRIM3 TRIM2 TRIM1 TRIM0 VOUT ldo

.control
set num_threads=1
save v(VOUT) i(VIN) i(VCCD)

* QUICK RE-ENABLE
tran 5n 20u 0 20n
meas tran vout_on avg v(VOUT) from=2u to=3u
meas tran vout_peak max v(VOUT) from=3.5u to=14u
meas tran vout_back avg v(VOUT) from=13u to=14u
meas tran ivin_en_low avg i(VIN) from=19u to=20u
meas tran vout_en_low max v(VOUT) from=19u to=20u
let reenable_overshoot_pct = 100 * (vout_peak / vout_on - 1)
let ioff_en_ua = -1e6 * ivin_en_low
echo "vout_on_v = $&vout_on"
echo "vout_back_v = $&vout_back"
echo "reenable_overshoot_pct = $&reenable_overshoot_pct"
echo "ioff_en_ua = $&ioff_en_ua"
echo "vout_en_low_v = $&vout_en_low"
set ioff_en = "$&ioff_en_ua"
set vout_en = "$&vout_en_low"

* VCCD LOSS
alterparam case=2
reset
tran 5n 10u 0 20n
meas tran ivin_vccd_lost avg i(VIN) from=9u to=10u
meas tran vout_vccd_lost max v(VOUT) from=9u to=10u
let ioff_vccd_ua = -1e6 * ivin_vccd_lost
echo "ioff_vccd_ua = $&ioff_vccd_ua"
echo "vout_vccd_lost_v = $&vout_vccd_lost"
set ioff_vccd = "$&ioff_vccd_ua"
set vout_vccd = "$&vout_vccd_lost"

* VIN BEFORE VCCD
alterparam case=3
reset
tran 5n 15u 0 20n
meas tran ivin_vin_first avg i(VIN) from=14u to=15u
meas tran vout_vin_first max v(VOUT) from=0 to=15u
let ioff_vin_first_ua = -1e6 * ivin_vin_first
echo "ioff_vin_first_ua = $&ioff_vin_first_ua"
echo "vout_vin_first_v = $&vout_vin_first"

* The earlier cases live in other plots, so their figures come back through variables.
let ioff_ua = max(max($ioff_en, $ioff_vccd), ioff_vin_first_ua)
let vout_off_v = max(max($vout_en, $vout_vccd), vout_vin_first)
echo "ioff_ua = $&ioff_ua"
echo "vout_off_v = $&vout_off_v"
.endc

.end
