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

* Miller capacitance: a second copy with both outputs held at 0.6 V and o1 0.55 V below
* avdd (its level is 0.47 to 0.60 V below over the corners); the current into o1 at
* 100 kHz over j 2 pi f is Cc with the PMOS gate's own capacitance (Rz adds under 0.3% at
* that frequency)
vo1c avdd o1c dc 0.55 ac 1
vo1d avdd o1d dc 0.55 ac 1
vo2c o2c 0 0.6
vo2d o2d 0 0.6
xmiller o1c o1d o2d o2c vtn pd avdd avss abat_stage2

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
ac lin 1 100k 100k
let cc_n_pf = abs(imag(i(vo1c))) / (2 * pi * 100e3) * 1e12
let cc_p_pf = abs(imag(i(vo1d))) / (2 * pi * 100e3) * 1e12
let cc_pf = cc_n_pf
if cc_p_pf > cc_pf
  let cc_pf = cc_p_pf
end
let cc_low_pf = cc_n_pf
if cc_p_pf < cc_low_pf
  let cc_low_pf = cc_p_pf
end
print cc_n_pf cc_p_pf cc_pf cc_low_pf
.endc
.end
