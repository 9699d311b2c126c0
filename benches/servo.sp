falloff-ldo reference-current servo: Tian loop gain at the op amp input and VREF step

.param trim=1000 code=11111
.param t3={floor(trim/1000)} t2={floor(trim/100)-10*floor(trim/1000)}
.param t1={floor(trim/10)-10*floor(trim/100)} t0={trim-10*floor(trim/10)}
.param c4={floor(code/10000)} c3={floor(code/1000)-10*floor(code/10000)}
.param c2={floor(code/100)-10*floor(code/1000)} c1={floor(code/10)-10*floor(code/100)}
.param c0={code-10*floor(code/10)}

* SUPPLY AND REFERENCE
vin vin 0 {vdd}
vref vref_src 0 dc 1.2 pwl(0 1.2 2u 1.2 2.01u 1.21)
rref vref_src vref 1k
cref vref 0 3p

* ENABLE, CODE AND TRIM
ven en_src 0 {vdd}
venb enb_src 0 0
ren en_src en 1k
renb enb_src enb 1k
vb4 b4_src 0 {c4*vdd}
vb3 b3_src 0 {c3*vdd}
vb2 b2_src 0 {c2*vdd}
vb1 b1_src 0 {c1*vdd}
vb0 b0_src 0 {c0*vdd}
vbb4 bb4_src 0 {(1-c4)*vdd}
vbb3 bb3_src 0 {(1-c3)*vdd}
vbb2 bb2_src 0 {(1-c2)*vdd}
vbb1 bb1_src 0 {(1-c1)*vdd}
vbb0 bb0_src 0 {(1-c0)*vdd}
vt3 t3_src 0 {t3*vdd}
vt2 t2_src 0 {t2*vdd}
vt1 t1_src 0 {t1*vdd}
vt0 t0_src 0 {t0*vdd}
vtb3 tb3_src 0 {(1-t3)*vdd}
vtb2 tb2_src 0 {(1-t2)*vdd}
vtb1 tb1_src 0 {(1-t1)*vdd}
vtb0 tb0_src 0 {(1-t0)*vdd}
rb4 b4_src b4 1k
rb3 b3_src b3 1k
rb2 b2_src b2 1k
rb1 b1_src b1 1k
rb0 b0_src b0 1k
rbb4 bb4_src bb4 1k
rbb3 bb3_src bb3 1k
rbb2 bb2_src bb2 1k
rbb1 bb1_src bb1 1k
rbb0 bb0_src bb0 1k
rt3 t3_src t3 1k
rt2 t2_src t2 1k
rt1 t1_src t1 1k
rt0 t0_src t0 1k
rtb3 tb3_src tb3 1k
rtb2 tb2_src tb2 1k
rtb1 tb1_src tb1 1k
rtb0 tb0_src tb0 1k

* ERROR AMPLIFIER STAND-IN
* FB is held at V_REF and VFB at the same level, so R1 idles and the mirror
* output current is read in vir1.
vfb fb_src 0 1.2
vir1 fb_src fb 0
vvfb vfb 0 1.2

* BIAS CLIENTS
* Diode loads like those inside the error amplifier and the buffer.
XCEA vin iea iea vin sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBU vin ibu ibu vin sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* LOOP PROBE ON VTAP
* Driven side x is the op amp input, driving side y is the tree output.
VPRB x y dc 0 ac 0
IPRB 0 y dc 0 ac 0
vir0 vtop_servo vtop 0

XSERVO vin 0 vref x vtop_servo pbias en fgate ldo_servo
XCORE vin 0 pbias pcas vtop y fb vfb b4 b3 b2 b1 b0 bb4 bb3 bb2 bb1 bb0 t3 t2 t1 t0 tb3 tb2 tb1 tb0 ldo_core
XBIAS vin 0 pbias pcas en enb iea ibu fgate ldo_bias

* The self-biased loop has a zero-current solution, so the operating point is
* steered to the running one and I_R0 is checked before any figure is printed.
.nodeset v(pbias)={vdd-2.2} v(fgate)=2.6 v(vtop_servo)=1.3 v(vtop)=1.3 v(x)=1.2 v(y)=1.2

.control
set num_threads=1
let ir0_low = 1

* HEADROOM LIST
* The follower and every device biased from PBIAS or PCAS, read as V_DS - V_dsat by
* python3 -m ldomeas. A stack of four unit devices is one long device, whose inner three run
* in triode by design, so each stack is read at its drain-end device. The start-up unit copy
* XSNE is left out, because it holds its detector node high in triode by design. Devices that
* an extracted cell renames read empty, and the measurement says so.
set headroom_p = ( xservo.xtail xservo.xload xcore.xuc.xd xcore.xndk xbias.xrefd xbias.xprc )
set headroom_m0 = ( xcore.xm0_1.xd xcore.xm0_2.xd xcore.xm0_3.xd xcore.xm0_4.xd xcore.xm0_5.xd xcore.xm0_6.xd xcore.xm0_7.xd xcore.xm0_8.xd xcore.xm0_9.xd xcore.xm0_10.xd )
set headroom_fixed = ( xcore.xuf_1 xcore.xuf_2 xcore.xuf_3 xcore.xuf_4 xcore.xuf_5 xcore.xuf_6 xcore.xuf_7 xcore.xuf_8 xcore.xuf_9 xcore.xuf_10 xcore.xuf_11 xcore.xuf_12 xcore.xuf_13 xcore.xuf_14 xcore.xuf_15 xcore.xuf_16 )
set headroom_bit4 = ( xcore.xu4_1 xcore.xu4_2 xcore.xu4_3 xcore.xu4_4 xcore.xu4_5 xcore.xu4_6 xcore.xu4_7 xcore.xu4_8 xcore.xu4_9 xcore.xu4_10 xcore.xu4_11 xcore.xu4_12 xcore.xu4_13 xcore.xu4_14 xcore.xu4_15 xcore.xu4_16 )
set headroom_low = ( xcore.xu3_1 xcore.xu3_2 xcore.xu3_3 xcore.xu3_4 xcore.xu3_5 xcore.xu3_6 xcore.xu3_7 xcore.xu3_8 xcore.xu2_1 xcore.xu2_2 xcore.xu2_3 xcore.xu2_4 xcore.xu1_1 xcore.xu1_2 xcore.xu0_1 )
set headroom_n = ( xservo.xfol xbias.xpcs )

* LOOP GAIN AT EACH TRIM
foreach trim_code 0000 1000 1111
  alterparam trim = $trim_code
  reset
  save i(vir0)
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
  print all > headroom_t{$trim_code}.txt
  let ir0_op = i(vir0)
  delete all
  if ir0_op < 5e-6
    echo "error: servo did not start at trim $trim_code, I_R0 = $&ir0_op"
    let ir0_low = 0
  end

  alter VPRB acmag = 1
  alter IPRB acmag = 0
  ac dec 20 1k 1g
  set run_v = $curplot
  alter VPRB acmag = 0
  alter IPRB acmag = 1
  ac dec 20 1k 1g

  let tian_vx_v = {$run_v}.v(x)
  let tian_vy_v = {$run_v}.v(y)
  let tian_ip_v = {$run_v}.i(vprb)
  let tian_vx_i = v(x)
  let tian_vy_i = v(y)
  let tian_ip_i = i(vprb)
  settype notype tian_vx_v tian_vy_v tian_ip_v tian_vx_i tian_vy_i tian_ip_i
  write tian_servo_t{$trim_code}.raw tian_vx_v tian_vy_v tian_ip_v tian_vx_i tian_vy_i tian_ip_i
end

* VREF STEP AT MID TRIM
alter VPRB acmag = 0
alter IPRB acmag = 0
alterparam trim = 1000
reset
option noinit
tran 2n 8u
meas tran vtap_before avg v(y) from=1.5u to=2u
meas tran vtap_after avg v(y) from=7u to=8u
meas tran vtap_peak max v(y) from=2u to=8u
let servo_ring_pct = 100*(vtap_peak - vtap_after)/(vtap_after - vtap_before)
if ir0_low > 0
  echo "servo_ring_pct = $&servo_ring_pct"
end
.endc
.end
