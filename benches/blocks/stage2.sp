* abat_stage2 bench: stage 2's gain at its DC point, loaded as in the buffer
* Each output drives Rf (16 kohm to the virtual ground's 0.75 V) and the CMFB's sense
* (250 kohm to the sensed 0.6 V); vtn comes from a reference diode of two sink units on
* 10 uA. Both o1 are swept together from avdd down; the gain is the slope where the
* output crosses 0.6 V.
.include ../../cells/abat_stage2.spice

vavdd avdd 0 {vdd}
vavss avss 0 0
vpd pd 0 0
vo1 avdd o1 0.55
vo1a o1 o1a 0
vo1b o1 o1b 0
xdut o1a o1b o2p o2n vtn pd avdd avss abat_stage2

* bias
iref avdd vtn 10u
xmref vtn vtn avss avss sg13_lv_nmos w=4u l=3u m=2

* loads
vx xgnd 0 0.75
vcms cms 0 0.6
xrfp o2p xgnd avss rppd w=2u l=123.2u
xrfn o2n xgnd avss rppd w=2u l=123.2u
xrsp o2p cms avss rhigh w=0.5u l=92u
xrsn o2n cms avss rhigh w=0.5u l=92u

.control
set num_threads=1
dc vo1 0.3 0.8 1m
let slope_n = abs(deriv(v(o2n)))
let slope_p = abs(deriv(v(o2p)))
meas dc gain_n find slope_n when v(o2n)=0.6
meas dc gain_p find slope_p when v(o2p)=0.6
meas dc vsg_v when v(o2n)=0.6
let gain_db = 20 * log10(gain_n)
if gain_p < gain_n
  let gain_db = 20 * log10(gain_p)
end
print gain_db vsg_v
.endc
.end
