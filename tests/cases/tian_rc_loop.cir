Tian probe on a three-stage transconductor loop with RC loads on both sides of the break
* Generates tian_rc_loop.raw.txt (run ngspice -b tian_rc_loop.cir in this folder).

* LOOP
* The break sits between X (driven side, R1 C1) and Y (driving side, R2 C2), so the return ratio is
* T = gm1 R3/(1+s R3 C3) * gm2 R4/(1+s R4 C4) * gm3 (Z1 || Z2).
R1 x 0 10k
C1 x 0 0.3p
G1 m1 0 x 0 0.1m
R3 m1 0 100k
C3 m1 0 16p
G2 0 m2 m1 0 1m
R4 m2 0 1k
C4 m2 0 2.65p
G3 0 y m2 0 1.5m
R2 y 0 20k
C2 y 0 0.5p

* PROBE
VPRB x y dc 0 ac 0
IPRB 0 y dc 0 ac 0

.control
set num_threads=1
set filetype=ascii

alter VPRB acmag=1
alter IPRB acmag=0
ac dec 10 1k 10g
set tian_plot = $curplot

alter VPRB acmag=0
alter IPRB acmag=1
ac dec 10 1k 10g

let tian_vx_v = {$tian_plot}.v(x)
let tian_vy_v = {$tian_plot}.v(y)
let tian_ip_v = {$tian_plot}.i(vprb)
let tian_vx_i = v(x)
let tian_vy_i = v(y)
let tian_ip_i = i(vprb)
write tian_rc_loop.raw.txt tian_vx_v tian_vy_v tian_ip_v tian_vx_i tian_vy_i tian_ip_i
.endc
.end
