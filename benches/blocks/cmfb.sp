* abat_cmfb bench: the CMFB's transconductance into one fold at its DC point
* Both outputs are swept together about vocm = 0.6 V. vcmfb drives a replica of one steered
* PMOS share of stage 1 (28u/2u) whose drain is held at the fold level, 0.3 V below avdd;
* gm_us is the change of its current per volt of output CM where the CM crosses vocm.
* vtn comes from two sink units on 10 uA and vpc from a replica of the bias's cascode-gate
* generator (the stage-2 PMOS density on 11.6 uA, then the wide diode on 0.75 uA).
.include ../../cells/abat_cmfb.spice

vavdd avdd 0 {vdd}
vavss avss 0 0
vpd pd 0 0
vvocm vocm 0 0.6
vcm cm 0 0.6
voutp cm outp 0
voutn cm outn 0
xdut outp outn vocm vcmfb vpc vtn pd avdd avss abat_cmfb

* bias
iref avdd vtn 10u
xmref vtn vtn avss avss sg13_lv_nmos w=4u l=3u m=2
xmr r1 r1 avdd avdd sg13_lv_pmos w=3u l=0.3u
ir1 r1 avss 11.6u
xmc vpc vpc r1 r1 sg13_lv_pmos w=66u l=0.5u ng=11
ivpc vpc avss 0.75u

* steered share replica
xmps fold vcmfb avdd avdd sg13_lv_pmos w=28u l=2u ng=5
vfold avdd fold 0.3

.control
set num_threads=1
dc vcm 0.5 0.7 1m
let share_ua = abs(i(vfold)) * 1e6
let gm = abs(deriv(i(vfold)))
meas dc gm_at find gm when v(cm)=0.6
meas dc share_at find share_ua when v(cm)=0.6
let gm_us = gm_at * 1e6
let share_ua = share_at
print gm_us share_ua
.endc
.end
