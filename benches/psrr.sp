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
* The sink fades out below 0.2 V, so that it cannot pull VOUT below ground while Newton searches
* with the pass device off. At 2.5 mA an ideal sink did, and the operating point fell back on a transient.
BLOAD VOUT 0 I = {2.5m} * tanh(max(v(VOUT), 0) / 0.2)

XDUT VIN VCCD 0 VREF EN CODE4 CODE3 CODE2 CODE1 CODE0 TRIM3 TRIM2 TRIM1 TRIM0 VOUT ldo

.control
set num_threads=1

* HEADROOM LIST
* The follower and every device biased from PBIAS or PCAS, read as V_DS - V_dsat by
* python3 -m ldomeas. A stack of four unit devices is one long device, whose inner three run
* in triode by design, so each stack is read at its drain-end device. The start-up unit copy
* XSNE is left out, because it holds its detector node high in triode by design. Devices that
* an extracted cell renames read empty, and the measurement says so.
set headroom_p = ( xdut.xservo.xtail xdut.xservo.xload xdut.xcore.xuc.xd xdut.xcore.xndk xdut.xbias.xrefd xdut.xbias.xprc )
set headroom_m0 = ( xdut.xcore.xm0_1.xd xdut.xcore.xm0_2.xd xdut.xcore.xm0_3.xd xdut.xcore.xm0_4.xd xdut.xcore.xm0_5.xd xdut.xcore.xm0_6.xd xdut.xcore.xm0_7.xd xdut.xcore.xm0_8.xd xdut.xcore.xm0_9.xd xdut.xcore.xm0_10.xd )
set headroom_fixed = ( xdut.xcore.xuf_1 xdut.xcore.xuf_2 xdut.xcore.xuf_3 xdut.xcore.xuf_4 xdut.xcore.xuf_5 xdut.xcore.xuf_6 xdut.xcore.xuf_7 xdut.xcore.xuf_8 xdut.xcore.xuf_9 xdut.xcore.xuf_10 xdut.xcore.xuf_11 xdut.xcore.xuf_12 xdut.xcore.xuf_13 xdut.xcore.xuf_14 xdut.xcore.xuf_15 xdut.xcore.xuf_16 )
set headroom_bit4 = ( xdut.xcore.xu4_1 xdut.xcore.xu4_2 xdut.xcore.xu4_3 xdut.xcore.xu4_4 xdut.xcore.xu4_5 xdut.xcore.xu4_6 xdut.xcore.xu4_7 xdut.xcore.xu4_8 xdut.xcore.xu4_9 xdut.xcore.xu4_10 xdut.xcore.xu4_11 xdut.xcore.xu4_12 xdut.xcore.xu4_13 xdut.xcore.xu4_14 xdut.xcore.xu4_15 xdut.xcore.xu4_16 )
set headroom_low = ( xdut.xcore.xu3_1 xdut.xcore.xu3_2 xdut.xcore.xu3_3 xdut.xcore.xu3_4 xdut.xcore.xu3_5 xdut.xcore.xu3_6 xdut.xcore.xu3_7 xdut.xcore.xu3_8 xdut.xcore.xu2_1 xdut.xcore.xu2_2 xdut.xcore.xu2_3 xdut.xcore.xu2_4 xdut.xcore.xu1_1 xdut.xcore.xu1_2 xdut.xcore.xu0_1 )
set headroom_n = ( xdut.xservo.xfol xdut.xbias.xpcs )

* CODE 11111
* A circuit that is not regulating rejects the ripple trivially, so no figure is given then.
save v(VOUT)
foreach device $headroom_p $headroom_m0
  save @m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
end
foreach unit $headroom_fixed $headroom_bit4 $headroom_low
  save @m.{$unit}.xs.xd.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.{$unit}.xs.xd.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  save @m.{$unit}.xk.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.{$unit}.xk.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
end
foreach device $headroom_n
  save @m.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
end
op
print all > headroom_c11111.txt
delete all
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
save v(VOUT)
foreach device $headroom_p $headroom_m0
  save @m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
end
foreach unit $headroom_fixed $headroom_bit4 $headroom_low
  save @m.{$unit}.xs.xd.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.{$unit}.xs.xd.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  save @m.{$unit}.xk.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.{$unit}.xk.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
end
foreach device $headroom_n
  save @m.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
end
op
print all > headroom_c00000.txt
delete all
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
