.subckt ldo_pass VIN VSS VOUT PGATE EN_HB IB SENSE
XMP VOUT PGATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=25 L=0.5 nf=1 m=10 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; 250 um, 2.5 mA with 0.95 V at ss_cold
XMD VOUT EN_HB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; discharge, 100 pF in well under 1 us

* LOAD COPY
* A copy of the pass current for the EA tail, capped near 20 uA by a limiter on the buffer bias.
* Uncapped, it drew mA into the tail whenever PGATE fell far, and the operating point at 2.5 mA
* took five times the Newton iterations. The limiter sits beside the copy, because at 1 uA the
* node between them with a long wire on it put a pole near 110 MHz into the loop at no load.
XMS lim PGATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 1/167 of XMP, 16 uA at 2.5 mA
XLIM SENSE IB lim VIN sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; twice the 10 uA buffer bias diode
.ends
