* ABAT step bench (architecture: Measurement definitions, step; DR9, DR10)
* The balun source steps the differential input from -0.4 V to +0.4 V and back with 1 ns
* edges; post script benches/step_post.py takes t_settle_ns (band 0.4 mV, worse direction),
* gain, gain_error_pct and vocm_mv from step.raw. The deck prints the lowest fold-node and
* o1 voltages during the record (DR9).
.include fixture.sp
.include cells.inc
* balun: sp = 0.9 + vd/2, sn = 0.9 - vd/2; vd = -0.4 V, +0.4 V from 0.5 us, -0.4 V from 1.5 us
vsp sp 0 pwl(0 0.7 0.5u 0.7 0.501u 1.1 1.5u 1.1 1.501u 0.7)
vsn sn 0 pwl(0 1.1 0.5u 1.1 0.501u 0.7 1.5u 0.7 1.501u 1.1)
.control
* one thread a run, as in signoff's start-up file, so that a plain ngspice run of this deck
* does not spread the device models over threads (more CPU time for the same figures)
set num_threads=1
save time v(sp) v(sn) v(inp) v(inn) v(lp) v(ln) v(xdut.xota.xcore.fa) v(xdut.xota.xcore.fb) v(xdut.xota.o1a) v(xdut.xota.o1b)
tran 0.2n 2.5u 0 0.5n
write step.raw v(sp) v(sn) v(inp) v(inn) v(lp) v(ln)
wrdata step.txt v(sp) v(sn) v(lp) v(ln)
meas tran fa_min min v(xdut.xota.xcore.fa) from=0.4u to=2.5u
meas tran fb_min min v(xdut.xota.xcore.fb) from=0.4u to=2.5u
meas tran o1a_min min v(xdut.xota.o1a) from=0.4u to=2.5u
meas tran o1b_min min v(xdut.xota.o1b) from=0.4u to=2.5u
let fold_min_v = min(fa_min, fb_min)
let o1_min_v = min(o1a_min, o1b_min)
print fold_min_v o1_min_v
.endc
.end
