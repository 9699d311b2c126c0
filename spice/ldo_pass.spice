.subckt ldo_pass VIN VSS VOUT PGATE EN_HB IB SENSE
XMP VOUT PGATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 nf=1 m=50 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 250 um, 2.5 mA with 0.95 V at ss_cold
XMD VOUT EN_HB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; discharge, 100 pF in well under 1 us

* LOAD COPY
* One finger of the pass device feeds the EA tail, so gm1 and the regulation crossover follow
* the load. Its limiter takes its gate from the second bias diode of ldo_buffer, about 2.3 V
* below VIN, so the copy stays saturated up to the cap. Uncapped, the copy drew mA into the tail
* whenever PGATE fell far, and the operating point at 2.5 mA took five times the Newton
* iterations. The limiter sits beside the copy, because the node between them with a long
* wire on it put a pole near 110 MHz into the loop at no load.
XMS lim PGATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one finger of XMP, 1/50
XLIM SENSE IB lim VIN sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; caps the copy at 10 to 20 uA
.ends
