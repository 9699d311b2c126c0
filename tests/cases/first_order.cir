Transconductor into an RC load, and an all-pass section, for the first-order fits
* Generates first_order.raw.txt (run ngspice -b first_order.cir in this folder).

* SINGLE POLE
* 1 mS into 10 kOhm and 15.9155 pF: gain 10 and a pole at 1 MHz.
VIN in 0 dc 0 ac 1
G1 0 pole in 0 1m
R1 pole 0 10k
C1 pole 0 15.9155p

* ALL-PASS
* Twice a 2 MHz low-pass less its input: gain 1, pole at 2 MHz, zero at -2 MHz.
R2 in low 1k
C2 low 0 79.5775p
B1 allpass 0 V = 2 * v(low) - v(in)

.control
set num_threads=1
set filetype=ascii
ac dec 20 1k 100meg
write first_order.raw.txt v(pole) v(allpass)
.endc
.end
