falloff-ldo accuracy: every code at 1 mA, trim 1000, one mismatch sample a run

* The leaf cells are placed here as in spice/ldo.spice, with two ammeters added:
* VAM_R1 carries I_R1 into the top of R1 and VAM_R0 carries I_R0 into the top of the string.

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
* The code counts up from 00000 at 1 us, one step every 2 us, and each code is read at the
* end of its step. An operating point takes about a thousand Newton iterations on this netlist,
* so walking the codes in one transient is several times faster than 32 operating points.
* Pulse sources make every edge a breakpoint, so no time step spans an edge.
VBC4 C4_SRC 0 PULSE(0 {vccd} 33u 5n 5n 31.995u 64u)
VBC3 C3_SRC 0 PULSE(0 {vccd} 17u 5n 5n 15.995u 32u)
VBC2 C2_SRC 0 PULSE(0 {vccd} 9u 5n 5n 7.995u 16u)
VBC1 C1_SRC 0 PULSE(0 {vccd} 5u 5n 5n 3.995u 8u)
VBC0 C0_SRC 0 PULSE(0 {vccd} 3u 5n 5n 1.995u 4u)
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
BLOAD VOUT 0 I = {1m} * tanh(max(v(VOUT), 0) / 0.2)

* PROBES
VAM_R1 VOUT VFB_CORE 0
VAM_R0 VTOP VTOP_CORE 0

* LEVEL SHIFTERS
XLS_EN VIN VCCD 0 EN EN_LS EN_LSB ldo_ls
XLS_C4 VIN VCCD 0 CODE4 B4 BB4 ldo_ls
XLS_C3 VIN VCCD 0 CODE3 B3 BB3 ldo_ls
XLS_C2 VIN VCCD 0 CODE2 B2 BB2 ldo_ls
XLS_C1 VIN VCCD 0 CODE1 B1 BB1 ldo_ls
XLS_C0 VIN VCCD 0 CODE0 B0 BB0 ldo_ls
XLS_T3 VIN VCCD 0 TRIM3 T3 TB3 ldo_ls
XLS_T2 VIN VCCD 0 TRIM2 T2 TB2 ldo_ls
XLS_T1 VIN VCCD 0 TRIM1 T1 TB1 ldo_ls
XLS_T0 VIN VCCD 0 TRIM0 T0 TB0 ldo_ls

* ENABLE AND BIAS
XENABLE VIN VCCD 0 EN_LS EN_H EN_HB ldo_enable
XBIAS VIN 0 PBIAS PCAS EN_H EN_HB IB_EA IB_BUF FGATE ldo_bias

* REFERENCE CURRENT
XSERVO VIN 0 VREF VTAP VTOP PBIAS EN_H FGATE ldo_servo
XCORE VIN 0 PBIAS PCAS VTOP_CORE VTAP FB VFB_CORE B4 B3 B2 B1 B0 BB4 BB3 BB2 BB1 BB0
+ T3 T2 T1 T0 TB3 TB2 TB1 TB0 ldo_core

* REGULATION LOOP
XEA VIN 0 VREF FB VOUT VOUT EAOUT IB_EA EN_H RDY ISENSE ldo_ea
XBUFFER VIN 0 EAOUT PGATE IB_BUF EN_H EN_HB RDY ldo_buffer
XPASS VIN 0 VOUT PGATE EN_HB IB_BUF ISENSE ldo_pass
XCOUT VOUT 0 ldo_cout

* WIRE LOADS
CW_PGATE PGATE 0 60f
CW_EAOUT EAOUT 0 25f
CW_ISENSE ISENSE 0 30f
CW_FB FB 0 30f
CW_VOUT VOUT 0 150f
CW_VTAP VTAP 0 20f
CW_VTOP VTOP 0 20f
CW_FGATE FGATE 0 20f
CW_PBIAS PBIAS VIN 40f
CW_PCAS PCAS VIN 30f
CW_VREF VREF 0 40f
CW_IB_EA IB_EA VIN 20f
CW_IB_BUF IB_BUF VIN 20f
CW_EN_H EN_H 0 30f
CW_EN_HB EN_HB 0 30f

* TIME STEP
* Only the settled level of each code is read, so the step control is looser than the default
* (trtol 15 against 7, steps up to 250 ns). At tt the worst error and I_R1/I_R0 read the same
* to within 2 ppm as with the default control and 50 ns steps, in half the time.
.option trtol=15

.control
set num_threads=1
save v(VOUT) i(VAM_R1) i(VAM_R0) v(B4) v(B3) v(B2) v(B1) v(B0) v(EN_H) v(T3) v(VIN) v(FB) v(VREF)
tran 5n 65u 0 250n
write accuracy.raw v(VOUT) i(VAM_R1) i(VAM_R0) v(B4) v(B3) v(B2) v(B1) v(B0) v(EN_H) v(T3) v(VIN) v(FB) v(VREF)
.endc

.end
