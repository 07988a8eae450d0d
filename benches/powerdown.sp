* ABAT power-down bench (architecture: Power-down mode, idd_pd_ua)
* Inputs at the 0.9 V common mode. From the active operating point, pd rises to avdd at
* 100 ns and stays there; 21.1 us simulated at trim codes 0 and 127. idd_pd = mean current
* into avdd over 20 to 21 us after pd's edge, when the lines and the floating nodes have
* settled (never from an operating point alone: the powered-down circuit's floating nodes
* have no DC level but the one their leakage sets). Prints idd_pd_c0_ua, idd_pd_c127_ua and
* idd_pd_ua, the larger, and the active current idd_on_ua of code 0 just before the edge.
.include fixture.sp
.include cells.inc
.param pd1=1 tpd=100n
vsp sp 0 0.9
vsn sn 0 0.9
.control
* one thread a run, as in signoff's start-up file, so that a plain ngspice run of this deck
* does not spread the device models over threads (more CPU time for the same figures)
set num_threads=1
save i(vavdd)
tran 20n 21.1u 0 500n
meas tran ion avg i(vavdd) from=50n to=100n
meas tran i0 avg i(vavdd) from=20.1u to=21.1u
let idd_pd_c0_ua = -i0 * 1e6
let idd_on_ua = -ion * 1e6
set idd0 = "$&idd_pd_c0_ua"
set idd_on = "$&idd_on_ua"
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=1
alterparam b6=1
reset
tran 20n 21.1u 0 500n
meas tran i127 avg i(vavdd) from=20.1u to=21.1u
let idd_pd_c127_ua = -i127 * 1e6
let idd_pd_c0_ua = $idd0
let idd_on_ua = $idd_on
let idd_pd_ua = idd_pd_c0_ua
if idd_pd_c127_ua > idd_pd_ua
  let idd_pd_ua = idd_pd_c127_ua
end
print idd_on_ua idd_pd_c0_ua idd_pd_c127_ua idd_pd_ua
.endc
.end
