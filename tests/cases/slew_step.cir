Slew-limited stage stepped by 10 mV and by 1 V, for the slew and step fits
* Generates slew_step.raw.txt (run ngspice -b slew_step.cir in this folder).

* STAGE
* 1 mS limited to 100 uA into 1 pF: a pole of 1 ns and a slew of 100 V/us.
VIN in 0 pwl(0 0 20n 0 20.1n 0.01 100n 0.01 100.1n 1.01 200n 1.01)
B1 0 out I = 100u * tanh(1m * (v(in) - v(out)) / 100u)
C1 out 0 1p

.control
set num_threads=1
set filetype=ascii
tran 0.1n 200n 0 0.2n
write slew_step.raw.txt v(in) v(out)
.endc
.end
