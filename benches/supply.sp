* ABAT supply bench (architecture: Measurement definitions, supply)
* Inputs at the 0.9 V common mode; a 5 us transient at trim codes 0 and 127; idd = mean
* current into avdd over the last 1 us (the iref bench reference is not counted: it enters
* at its own pin). Prints idd_c0_ua, idd_c127_ua and idd_ua, the larger.
.include fixture.sp
.include cells.inc
vsp sp 0 0.9
vsn sn 0 0.9
.control
* one thread a run, as in signoff's start-up file, so that a plain ngspice run of this deck
* does not spread the device models over threads (more CPU time for the same figures)
set num_threads=1
save i(vavdd)
tran 10n 5u
meas tran i0 avg i(vavdd) from=4u to=5u
let idd_c0_ua = -i0 * 1e6
set idd0 = "$&idd_c0_ua"
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=1
alterparam b6=1
reset
tran 10n 5u
meas tran i127 avg i(vavdd) from=4u to=5u
let idd_c127_ua = -i127 * 1e6
let idd_c0_ua = $idd0
let idd_ua = idd_c0_ua
if idd_c127_ua > idd_ua
  let idd_ua = idd_c127_ua
end
print idd_c0_ua idd_c127_ua idd_ua
.endc
.end
