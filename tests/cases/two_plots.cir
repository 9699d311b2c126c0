RC step and RC low-pass in one raw file
* Generates two_plots.raw.bin and two_plots.raw.txt (run ngspice -b two_plots.cir in this folder).

VSTEP in 0 pulse(0 1 1u 1n 1n 1 2)
R1 in out 1k
C1 out 0 1n

.control
set num_threads=1
set appendwrite

tran 0.5u 5u 0 0.5u
write two_plots.raw.bin v(in) v(out) i(vstep)
set filetype=ascii
write two_plots.raw.txt v(in) v(out) i(vstep)

alter VSTEP acmag=1
ac dec 2 10k 10meg
set filetype=binary
write two_plots.raw.bin v(out) i(vstep)
set filetype=ascii
write two_plots.raw.txt v(out) i(vstep)
.endc
.end
