* abat_bias: cascode and current-source bias lines from the 10 uA reference
* Both cascode gates are set by MOS replicas alone, so the fold-to-o1 gap and the loads'
* Vds follow the MOS corner and temperature, not the resistor corner.
* Power-down (architecture: Power-down mode): pd at avdd sinks iref to avss and pulls vtn,
* vbn, vnc to avss and vbp, vpc to avdd, which turns off every branch fed from these lines.
.subckt abat_bias iref vtn vbn vnc vbp vpc ibtr pd avdd avss

* reference diode
* two 4u/3u units take the 10 uA
xmref iref vtn avss avss sg13_lv_nmos w=4u l=3u m=2
* 20 kohm with the gates on vtn filters the reference's and the diode's noise (~4 MHz)
xrref iref vtn avss rppd w=1u l=77u

* PMOS source line
* xmbp1: one 10u/4u unit of the stage-1 fixed sources (5 uA), in their 5u fingers; the
* long channel for matching and low flicker noise
xmbp1 pbp vbp avdd avdd sg13_lv_pmos w=10u l=4u ng=2
* 8u/0.5u at 5.4 uA: the stage-1 PMOS cascode's density, so pbp sits at the fold level
xmbp2 vbp vpc pbp avdd sg13_lv_pmos w=8u l=0.5u ng=2
* Keep this vtn unit uncascoded: a cascode on vnc, which itself needs vbp, gave the bias a
* zero-current state.
* Runs at Vds = vbp, a few % above the reference's current: that scales the fixed share
* and the loads alike, and only their difference moves the CMFB's balance (~2 mV).
xmnbp vbp vtn avss avss sg13_lv_nmos w=4u l=3u

* NMOS load line
* xmpbn1: a PMOS source unit, 5 uA into the load unit
* One 10u finger, unlike the sources' 5u fingers: the loads' current against the fixed
* share is part of the output CM's balance, and two 5u fingers put the CM 8.5 mV higher.
xmpbn1 pbn vbp avdd avdd sg13_lv_pmos w=10u l=4u
* cascoded as xmbp2
xmpbn2 vbn vpc pbn avdd sg13_lv_pmos w=8u l=0.5u ng=2
* 1.7u/0.5u at 5.4 uA: the stage-1 NMOS cascode's density
* Goes into triode at ff, 70 C, where the load unit's Vgs is below the loads' drain level
* plus this device's vdss; no cascode here fits there.
xmbnc vbn vnc nbn avss sg13_lv_nmos w=1.7u l=0.5u
* one load unit
xmbn1 nbn vbn avss avss sg13_lv_nmos w=2u l=4u

* NMOS cascode gate
* self-cascode: vncd is where the stage-1 cascodes put the loads' drains
* xmpnc1: a PMOS source unit, 5 uA; vnc needs no accuracy in current
xmpnc1 vnc vbp avdd avdd sg13_lv_pmos w=10u l=4u ng=2
* 1.7u/0.5u at 5.4 uA: the stage-1 NMOS cascode's density and body bias
xmbnt vnc vnc vncd avss sg13_lv_nmos w=1.7u l=0.5u
* 0.5u/3u in triode: vncd follows the loads' vdss, about 50 mV above it at the cold corners
xmbn2 vncd vnc avss avss sg13_lv_nmos w=0.5u l=3u

* PMOS cascode gate
* 3.1u/0.3u at 11.6 uA: stage 2's PMOS density with its sinks' switch, so r1 sits at o1's level
xmr r1 r1 avdd avdd sg13_lv_pmos w=3.1u l=0.3u
* two vtn units, 10 uA nominal (11.6 uA at the replica's Vds)
xmnr r1 vtn avss avss sg13_lv_nmos w=4u l=3u m=2
* 66u/0.5u at 0.75 uA, about 1/60 of the cascode's density, body on its own source: the
* fold nodes settle Vsg(cascode) - Vsg(xmc) above o1, at least 50 mV over the cascode's
* vdss at the swing ends
xmc vpc vpc r1 r1 sg13_lv_pmos w=66u l=0.5u ng=11
* a tenth of a vtn unit; the gap moves only with its logarithm
xmnc vpc vtn avss avss sg13_lv_nmos w=4u l=30u

* trim DAC reference
* half a PMOS unit, one of its 5u fingers (2.7 uA at tt), cascoded like the sources: V_R
* 60 mV, so the span keeps 16 mV on every die with low-resistance passives against slow MOS
xmtr1 ptr vbp avdd avdd sg13_lv_pmos w=5u l=4u
xmtr2 ibtr vpc ptr avdd sg13_lv_pmos w=4u l=0.5u

* power-down
* pd's inverter: npd for the PMOS pull-ups; l 0.5u keeps its off device's leakage small
* (4 nA at ff, 70 C; a static pin, so its speed does not matter)
xmpdn npd pd avss avss sg13_lv_nmos w=0.5u l=0.5u
xmpdp npd pd avdd avdd sg13_lv_pmos w=1u l=0.5u
* iref's sink: 2u/0.5u holds the pin at 8 mV with 10 uA at tt, so the reference diode is off;
* off, it leaks 8 nA at ff, 70 C, 0.08% of iref
xsiref iref pd avss avss sg13_lv_nmos w=2u l=0.5u
* pull-downs and pull-ups: each line carries no current once its sources are off, so the
* smallest long device does; off, at ff, 70 C, the NMOS leak 2 to 3 nA (a thousandth of
* their lines' 5 to 10 uA) and the PMOS 0.1 nA (vpc's 0.75 uA the least); each adds
* under 1 fF (its drain, an estimate) to a line of several pF
xsvtn vtn pd avss avss sg13_lv_nmos w=0.5u l=0.5u
xsvbn vbn pd avss avss sg13_lv_nmos w=0.5u l=0.5u
xsvnc vnc pd avss avss sg13_lv_nmos w=0.5u l=0.5u
xsvbp vbp npd avdd avdd sg13_lv_pmos w=0.5u l=0.5u
xsvpc vpc npd avdd avdd sg13_lv_pmos w=0.5u l=0.5u
.ends abat_bias
