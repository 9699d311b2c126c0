falloff-ldo detectors: margin of the start-up release and of RDY in regulation, code 11111, 1 mA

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

* LOAD
* The sink fades out below 0.2 V, so that it cannot pull VOUT below ground while Newton searches
* with the pass device off. At 2.5 mA an ideal sink did, and the operating point fell back on a transient.
BLOAD VOUT 0 I = {1m} * tanh(max(v(VOUT), 0) / 0.2)

XDUT VIN VCCD 0 VREF EN CODE4 CODE3 CODE2 CODE1 CODE0 TRIM3 TRIM2 TRIM1 TRIM0 VOUT ldo

* DETECTOR METERS
* Nominal copies of each detector's two sides sit outside the regulator, their gates following the
* detector's own bias nets, and read each side's current with its drain at VIN/2, where the
* following gate switches. A side that holds the detector's node is read at its full capacity.
BHALF half 0 V = v(VIN) / 2
VHALF_UNIT half unit_drain 0
VHALF_COPY half copy_drain 0
VHALF_OKN half okn_drain 0
VHALF_OKU half oku_drain 0

* Start-up release: the unit copy holds det high against 0.35 of the string current copy.
BUNIT unit_gate 0 V = v(XDUT.PBIAS)
XUA unit_a unit_gate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.3 L=20 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; as XSNA
XUB unit_b unit_gate unit_a VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.3 L=20 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; as XSNB
XUC unit_c unit_gate unit_b VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.3 L=20 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; as XSNC
XUD unit_drain unit_gate unit_c VIN sky130_fd_pr__pfet_g5v0d10v5 W=2.3 L=20 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; as XSNE
BCOPY copy_gate 0 V = v(XDUT.XBIAS.RN)
XCOPY copy_drain copy_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 nf=1 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XRNA

* RDY: the sink XOKN holds OK low against the pull-up stack.
BOKN okn_gate 0 V = v(XDUT.XEA.VBN)
XOKN okn_drain okn_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; as XOKN
XOKU1 VIN 0 oku_1 VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XOKU1
XOKU2 oku_1 0 oku_2 VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XOKU2
XOKU3 oku_2 0 oku_3 VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XOKU3
XOKU4 oku_3 0 oku_drain VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XOKU4

.control
set num_threads=1
op

* A circuit out of regulation, or with the kick left on, has no meaningful margin.
let vout_v = v(VOUT)
echo "vout_v = $&vout_v"
let kick_v = v(XDUT.XBIAS.SU)
echo "kick_v = $&kick_v"
if abs(vout_v / 3.55 - 1) gt 0.03
  echo "error: VOUT is not in regulation at code 11111"
  quit 1
end
if kick_v gt 1
  echo "error: the start-up kick is on in regulation"
  quit 1
end

let release_margin = abs(i(VHALF_UNIT) / i(VHALF_COPY))
let rdy_margin = abs(i(VHALF_OKN) / i(VHALF_OKU))
let unit_ua = 1e6 * abs(i(VHALF_UNIT))
let copy_ua = 1e6 * abs(i(VHALF_COPY))
let okn_ua = 1e6 * abs(i(VHALF_OKN))
let oku_ua = 1e6 * abs(i(VHALF_OKU))
echo "unit_ua = $&unit_ua"
echo "copy_ua = $&copy_ua"
echo "okn_ua = $&okn_ua"
echo "oku_ua = $&oku_ua"
echo "release_margin = $&release_margin"
echo "rdy_margin = $&rdy_margin"
let margin = release_margin
if rdy_margin lt release_margin
  let margin = rdy_margin
end
echo "margin = $&margin"
.endc

.end
