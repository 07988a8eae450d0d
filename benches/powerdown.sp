* ABAT power-down bench (architecture: Power-down mode, idd_pd_ua)
* From the active operating point, pd rises to avdd at 100 ns and stays there. The inputs
* sit at the 0.9 V common mode until 21.1 us, then hold +0.4 V differential for 2 us and
* -0.4 V for 2 us, each level reached by a 1 ns edge. One transient a trim code, 0 and 127
* (powerdown_c0.raw, powerdown_c127.raw), with the current of every source that drives a
* pin: avdd, the balun's two outputs and vocm's source. The post script
* benches/powerdown_post.py averages each over the last microsecond of each input level.
.include fixture.sp
.include cells.inc
.param pd1=1 tpd=100n
vsp sp 0 pwl(0 0.9 21.1u 0.9 21.101u 1.1 23.1u 1.1 23.101u 0.7)
vsn sn 0 pwl(0 0.9 21.1u 0.9 21.101u 0.7 23.1u 0.7 23.101u 1.1)
.control
* one thread a run, as in signoff's start-up file, so that a plain ngspice run of this deck
* does not spread the device models over threads (more CPU time for the same figures)
set num_threads=1
save time v(avdd) v(pd) v(sp) v(sn) v(iref) i(vavdd) i(vsp) i(vsn) i(vvocm)
tran 20n 25.1u 0 500n
write powerdown_c0.raw v(avdd) v(pd) v(sp) v(sn) v(iref) i(vavdd) i(vsp) i(vsn) i(vvocm)
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=1
alterparam b6=1
reset
tran 20n 25.1u 0 500n
write powerdown_c127.raw v(avdd) v(pd) v(sp) v(sn) v(iref) i(vavdd) i(vsp) i(vsn) i(vvocm)
.endc
.end
