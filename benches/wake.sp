* ABAT wake-up bench (architecture: Power-down mode, t_wake_us)
* +0.4 V differential held at the input. Per trim code 0 and 127: the active operating
* point (pd at avss: the settled DC point, wake_op_c*.raw), then a transient from the
* powered-down point (pd at avdd) in which pd falls at 1 us and the 40.1 us after it are
* recorded (wake_c*.raw). avdd is at its level throughout: pd released after the supply
* has settled (start-up from a supply ramp with pd at avss is the startup bench's).
* Post script benches/wake_post.py prints t_wake_us. A grossly wrong code-0 point ends the
* run after it (below).
.include fixture.sp
.include cells.inc
.param vid=0.4
vsp sp 0 {0.9+vid/2}
vsn sn 0 {0.9-vid/2}
.control
* one thread a run, as in signoff's start-up file, so that a plain ngspice run of this deck
* does not spread the device models over threads (more CPU time for the same figures)
set num_threads=1
save time v(pd) v(inp) v(inn) v(lp) v(ln)
* code 0
op
write wake_op_c0.raw v(inp) v(inn) v(lp) v(ln)
* A buffer whose settled code-0 level is grossly wrong (over 10% off -(input at the pins),
* or its CM over 100 mV off vocm) is not the buffer's job, and the post script reads 40 from
* this point alone (its own check is 1% and 20 mV): the transients are not run.
let level_off = abs((v(lp) - v(ln)) + (v(inp) - v(inn))) / abs(v(inp) - v(inn))
let cm_off = abs((v(lp) + v(ln)) / 2 - 0.6)
if level_off < 0.1 and cm_off < 0.1
  alterparam pd0=1
  alterparam tpd=1u
  reset
  tran 20n 41.1u 0 50n
  write wake_c0.raw v(pd) v(lp) v(ln)
* code 127
  alterparam pd0=0
  alterparam b0=1
  alterparam b1=1
  alterparam b2=1
  alterparam b3=1
  alterparam b4=1
  alterparam b5=1
  alterparam b6=1
  reset
  op
  write wake_op_c127.raw v(inp) v(inn) v(lp) v(ln)
  alterparam pd0=1
  reset
  tran 20n 41.1u 0 50n
  write wake_c127.raw v(pd) v(lp) v(ln)
else
  echo wake: the code-0 settled level is grossly off so no transient was run
end
.endc
.end
