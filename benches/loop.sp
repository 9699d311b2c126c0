falloff-ldo loop gain: Tian probes at VFB and PGATE, codes 00000 10000 11111, loads 0, 0.5 and 2.5 mA

* The leaf cells are placed here as in spice/ldo.spice, so that VFB and PGATE can be opened.
* The VFB probe opens R1 and C_ff together while Cc stays closed.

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
VC4 C4_SRC 0 0
VC3 C3_SRC 0 0
VC2 C2_SRC 0 0
VC1 C1_SRC 0 0
VC0 C0_SRC 0 0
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
* VLOAD sets the load current, in A, as a voltage.
VLOAD LOAD_SET 0 0
BLOAD VOUT 0 I = v(LOAD_SET) * tanh(max(v(VOUT), 0) / 0.2)

* PROBES
VPRB_VFB VFB VOUT dc 0 ac 0
IPRB_VFB 0 VOUT dc 0 ac 0
VPRB_PGATE PGATE_PASS PGATE dc 0 ac 0
IPRB_PGATE 0 PGATE dc 0 ac 0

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
XCORE VIN 0 PBIAS PCAS VTOP VTAP FB VFB B4 B3 B2 B1 B0 BB4 BB3 BB2 BB1 BB0
+ T3 T2 T1 T0 TB3 TB2 TB1 TB0 ldo_core

* REGULATION LOOP
XEA VIN 0 VREF FB VFB VOUT EAOUT IB_EA EN_H RDY ISENSE ldo_ea
XBUFFER VIN 0 EAOUT PGATE IB_BUF EN_H EN_HB RDY ldo_buffer
XPASS VIN 0 VOUT PGATE_PASS EN_HB IB_BUF ISENSE ldo_pass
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

* Logic level for the code pins set from .control
.csparam vccd_level={vccd}

* Each AC run solves its own operating point. It is kept as a plot and read there for the
* regulation check, so that no separate op is solved for it.
.option keepopinfo

.control
set num_threads=1
let bit4 = 0
let bit3 = 0
let load_a = 0
let target = 0

foreach code 00000 10000 11111
  if $code = 00000
    let bit4 = 0
    let bit3 = 0
  end
  if $code = 10000
    let bit4 = 1
    let bit3 = 0
  end
  if $code = 11111
    let bit4 = 1
    let bit3 = 1
  end
  alter vc4 dc = $&bit4 * vccd_level
  alter vc3 dc = $&bit3 * vccd_level
  alter vc2 dc = $&bit3 * vccd_level
  alter vc1 dc = $&bit3 * vccd_level
  alter vc0 dc = $&bit3 * vccd_level
  * Loads are looped as numbers and labelled with quoted words: ngspice reads an
  * unquoted 0p5ma as the number 0.
  foreach load_ua 0 500 2500
    let load_a = $load_ua * 1e-6
    alter vload dc = $&load_a
    if $load_ua = 0
      set load = "0ma"
    end
    if $load_ua = 500
      set load = "0p5ma"
    end
    if $load_ua = 2500
      set load = "2p5ma"
    end
    foreach probe vfb pgate
      alter @vprb_{$probe}[acmag] = 1
      alter @iprb_{$probe}[acmag] = 0
      ac dec 20 10k 2g
      set voltage_plot = $curplot
      if $probe = vfb
        setplot previous
        let target = 2.0 + 0.8 * bit4 + 0.75 * bit3
        let in_regulation = abs(v(VOUT) / target - 1) lt 0.03
        set regulating = $&in_regulation
        if $regulating = 0
          echo "error: VOUT is $&v(VOUT) V at code $code and load $load, not in regulation"
        end
        setplot $voltage_plot
      end
      alter @vprb_{$probe}[acmag] = 0
      alter @iprb_{$probe}[acmag] = 1
      ac dec 20 10k 2g
      if $probe = vfb
        let tian_vx_v = {$voltage_plot}.v(VFB)
        let tian_vy_v = {$voltage_plot}.v(VOUT)
        let tian_vx_i = v(VFB)
        let tian_vy_i = v(VOUT)
      else
        let tian_vx_v = {$voltage_plot}.v(PGATE_PASS)
        let tian_vy_v = {$voltage_plot}.v(PGATE)
        let tian_vx_i = v(PGATE_PASS)
        let tian_vy_i = v(PGATE)
      end
      let tian_ip_v = {$voltage_plot}.i(vprb_{$probe})
      let tian_ip_i = i(vprb_{$probe})
      if $regulating
        write tian_{$probe}_c{$code}_{$load}.raw tian_vx_v tian_vy_v tian_ip_v tian_vx_i tian_vy_i tian_ip_i
      end
      alter @iprb_{$probe}[acmag] = 0
    end
  end
end
.endc

.end
