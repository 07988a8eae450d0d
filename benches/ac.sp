* ABAT ac bench (architecture: Measurement definitions, ac; DR4, DR12)
* The buffer closed at its DC point, driven differentially by the balun source (ac 1 V
* differential). a0_db = 20 log |v(outp,outn)/v(xp,xn)| at 1 Hz: the open-loop differential
* gain loaded by the feedback network; a0_sign = the sign of its real part (-1 for the loop
* polarity of the architecture); gbw_mhz = where |v(outp,outn)/v(xp,xn)| falls to 1;
* peaking_db = closed-loop peaking of v(lp,ln)/v(sp,sn) over its 1 Hz value, a cross-check
* of pm_dm.
.include fixture.sp
.include cells.inc
vsp sp 0 dc 0.9 ac 0.5
vsn sn 0 dc 0.9 ac -0.5
.control
* one thread a run, as in signoff's start-up file, so that a plain ngspice run of this deck
* does not spread the device models over threads (more CPU time for the same figures)
set num_threads=1
save v(outp) v(outn) v(xdut.xp) v(xdut.xn) v(lp) v(ln) v(sp) v(sn)
ac dec 20 1 1g
let aol = (v(outp) - v(outn)) / (v(xdut.xp) - v(xdut.xn))
let acl = (v(lp) - v(ln)) / (v(sp) - v(sn))
let a0c = aol[0]
let a0_db = db(a0c)
let a0_sign = real(a0c) / abs(real(a0c))
let aolm = mag(aol)
meas ac f_unity when aolm=1 fall=1
let gbw_mhz = f_unity / 1e6
let aclm = mag(acl)
let peaking_db = db(vecmax(aclm) / aclm[0])
print a0_db a0_sign gbw_mhz peaking_db
.endc
.end
