* abat_bias bench: each current line's unit at its nominal load
* iref is 10 uA with 10 Mohm in parallel. Each line drives one unit of what it feeds, with its
* drain held where the buffer holds it: a tail unit on vtn and a load unit on vbn, drains at
* 0.3 V; a fixed source unit on vbp, drain at the fold level, 0.3 V below avdd; ibtr into
* the trim DAC's reference diode (two 2u/8u units). err_pct is the largest deviation from
* the nominals: 5 uA on vtn (half the reference), 5.4 uA on the lines that the vbp unit
* feeds (its vtn unit runs at Vds = vbp) and half of that, 2.7 uA, on ibtr.
.include ../../cells/abat_bias.spice

vavdd avdd 0 {vdd}
vavss avss 0 0
vpd pd 0 0
iiref 0 iref 10u
riref iref 0 10meg
xdut iref vtn vbn vnc vbp vpc ibtr pd avdd avss abat_bias

* unit loads
xmtail dtail vtn avss avss sg13_lv_nmos w=4u l=3u
vtail dtail 0 0.3
xmload dload vbn avss avss sg13_lv_nmos w=2u l=4u
vload dload 0 0.3
xmsrc dsrc vbp avdd avdd sg13_lv_pmos w=10u l=4u ng=2
vsrc avdd dsrc 0.3
vtr ibtr dtr 0
xmtr dtr dtr avss avss sg13_lv_nmos w=2u l=8u m=2

.control
set num_threads=1
op
let vtn_ua = abs(i(vtail)) * 1e6
let vbn_ua = abs(i(vload)) * 1e6
let vbp_ua = abs(i(vsrc)) * 1e6
let ibtr_ua = abs(i(vtr)) * 1e6
let err_pct = 100 * abs(vtn_ua / 5 - 1)
if 100 * abs(vbn_ua / 5.4 - 1) > err_pct
  let err_pct = 100 * abs(vbn_ua / 5.4 - 1)
end
if 100 * abs(vbp_ua / 5.4 - 1) > err_pct
  let err_pct = 100 * abs(vbp_ua / 5.4 - 1)
end
if 100 * abs(ibtr_ua / 2.7 - 1) > err_pct
  let err_pct = 100 * abs(ibtr_ua / 2.7 - 1)
end
print vtn_ua vbn_ua vbp_ua ibtr_ua err_pct
.endc
.end
