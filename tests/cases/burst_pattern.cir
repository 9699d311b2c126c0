Write bursts on a code target with a high-passed load dip, for the burst figures
* Generates burst_pattern.raw.txt (run ngspice -b burst_pattern.cir in this folder).

* TARGET
* Code 00000 (2.0 V) at first, 11111 (3.55 V) from 1 us, 00000 from 5 us, 01010 (2.5 V) from 9 us.
VT target 0 PWL(0 2.0 1u 2.0 1.005u 3.55 5u 3.55 5.005u 2.0 9u 2.0 9.005u 2.5)

* LOAD
* Three bursts with 100 ns edges, to 1.5 mA at 2 us, to 2.5 mA at 6 us and to 2.0 mA at 10 us, each
* 2 us long, drawn as 1 V per mA.
VLOAD load 0 PWL(0 0.5 2u 0.5 2.1u 1.5 4u 1.5 4.1u 0.5 6u 0.5 6.1u 2.5 8u 2.5 8.1u 0.5
+ 10u 0.5 10.1u 2.0 12u 2.0 12.1u 0.5)

* DIP
* The load high-passed with 100 ns, scaled by 10 mV per mA and taken from the target.
C1 load dip 100p
R1 dip 0 1k
EOUT vout target dip 0 -0.01

.control
set num_threads=1
set filetype=ascii
tran 5n 14u 0 5n
write burst_pattern.raw.txt v(vout)
.endc
.end
