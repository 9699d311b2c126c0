Code walk through a first-order lag, for the settling of each code edge
* Generates code_walk.raw.txt (run ngspice -b code_walk.cir in this folder).

* TARGET
* Code 00000 (2.0 V), out to 11111 (3.55 V) at 1 us, back at 3 us, out to 01010 (2.5 V) at 5 us,
* back at 7 us, each edge 5 ns long.
VT target 0 PWL(0 2.0 1u 2.0 1.005u 3.55 3u 3.55 3.005u 2.0 5u 2.0 5.005u 2.5 7u 2.5 7.005u 2.0)

* LAG
* 1 kOhm into 200 pF, 200 ns.
R1 target vout 1k
C1 vout 0 200p

.control
set num_threads=1
set filetype=ascii
tran 5n 9u 0 5n
write code_walk.raw.txt v(vout)
.endc
.end
