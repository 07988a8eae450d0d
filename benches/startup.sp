* ABAT startup bench (architecture: Measurement definitions, startup; DR6; the second
* review's late-input case)
* Per trim code 0 and 127: an op at full supply (the settled DC point, startup_op_c*.raw),
* then avdd ramps from 0 to vdd in 10 us with iref present, 40 us recorded
* (startup_c*.raw). At code 0 two more ops at +-0.1 V differential give the DC gain
* (startup_op_gain_pos.raw, startup_op_gain_neg.raw) by which the post script refers the
* code-127 shift to the input (L2). Then the late-input case: avdd ramps up with the
* inputs at 0 V, and the inputs rise to 0.9 V from 15 us to 16 us, 55 us recorded
* (startup_late_c*.raw): the buffer must recover from the state in which the pair is off.
* Post script benches/startup_post.py prints t_start_us and t_start_late_us.
.include fixture.sp
.include cells.inc
.param late=0 vid=0
vsp sp 0 pwl(0 {(0.9+vid/2)*(1-late)} 15u {(0.9+vid/2)*(1-late)} 16u {0.9+vid/2})
vsn sn 0 pwl(0 {(0.9-vid/2)*(1-late)} 15u {(0.9-vid/2)*(1-late)} 16u {0.9-vid/2})
.control
* one thread a run, as in signoff's start-up file, so that a plain ngspice run of this deck
* does not spread the device models over threads (more CPU time for the same figures)
set num_threads=1
save time v(avdd) v(sp) v(inp) v(inn) v(lp) v(ln)
* code 0
op
write startup_op_c0.raw v(lp) v(ln)
alterparam vid=0.1
reset
op
write startup_op_gain_pos.raw v(inp) v(inn) v(lp) v(ln)
alterparam vid=-0.1
reset
op
write startup_op_gain_neg.raw v(inp) v(inn) v(lp) v(ln)
alterparam vid=0
alterparam ramp=1
reset
tran 20n 40u 0 50n
write startup_c0.raw v(avdd) v(sp) v(lp) v(ln)
alterparam late=1
reset
tran 20n 55u 0 50n
write startup_late_c0.raw v(avdd) v(sp) v(lp) v(ln)
* code 127
alterparam ramp=0
alterparam late=0
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=1
alterparam b6=1
reset
op
write startup_op_c127.raw v(lp) v(ln)
alterparam ramp=1
reset
tran 20n 40u 0 50n
write startup_c127.raw v(avdd) v(sp) v(lp) v(ln)
alterparam late=1
reset
tran 20n 55u 0 50n
write startup_late_c127.raw v(avdd) v(sp) v(lp) v(ln)
.endc
.end
