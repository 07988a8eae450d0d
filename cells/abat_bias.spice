* abat_bias: bias distribution from the 10 uA bench reference (architecture: Blocks,
* abat_bias; Headroom; DR3). iref flows into the pin; it is not counted in supply current.
* Outputs (gate lines):
*   vtn   NMOS unit line: w 4u l 3u carries 5 uA (tails, stage-2 sinks, CMFB tails, DAC)
*   vbn   stage-1 NMOS load line: w 2u l 4u carries 5 uA (the loads are 6 of these)
*   vnc   stage-1 NMOS cascode gate
*   vbp   stage-1 fixed PMOS source line: w 10u l 4u carries 5 uA (the sources are 5 of these)
*   vpc   stage-1 PMOS cascode gate, avdd-referred (DR3)
*   ibtr  2 uA sourced into the trim DAC's V_R resistor
* The vbp and vbn diodes are wide-swing cascode mirrors (the diode's gate taken from the
* drain of a cascode on vpc or vnc), so the unit device sits at the same Vds as the stage-1
* source or load it mirrors. The CMFB's output current is compared against these currents;
* a mirror error of dI shifts the output common mode by dI over the CMFB transconductance,
* so the ratios are kept Vds-matched.
* No positive feedback loop here: the external reference starts it, so it needs no start-up
* circuit.
.subckt abat_bias iref vtn vbn vnc vbp vpc ibtr avdd avss
* Reference diode: 2 units in parallel take the 10 uA. Its gate line vtn hangs on iref
* through 20 kohm (rppd w 1u l 77u): no DC current, and with the ~2 pF of gates on vtn a
* ~4 MHz low-pass for the reference's and the diode's noise.
xmref iref vtn avss avss sg13_lv_nmos w=4u l=3u m=2
xrref iref vtn avss rppd w=1u l=77u
* PMOS source line: a vtn unit pulls 5 uA through a PMOS unit (10u/4u) and a replica of the
* stage-1 PMOS cascode at its density (48u/0.5u at 30 uA -> 8u/0.5u at 5 uA) on vpc.
* The vtn unit runs at Vds = vbp (0.5 to 0.8 V), a few % above the reference; that scales
* the stage-1 fixed share and loads alike, and only their 5 uA difference moves the CMFB's
* balance (~2 mV of output CM). (A cascode here on the reference's stacked diode did not
* fit at 1.08 V; one on vnc, which itself needs vbp, gave the bias a zero-current state.)
xmbp1 pbp vbp avdd avdd sg13_lv_pmos w=10u l=4u
xmbp2 vbp vpc pbp avdd sg13_lv_pmos w=8u l=0.5u
xmnbp vbp vtn avss avss sg13_lv_nmos w=4u l=3u
* NMOS load line: 5 uA from a cascoded PMOS unit into a load unit (2u/4u) under a replica of
* the stage-1 NMOS cascode at its density (10u/0.5u at 30 uA -> 1.6u/0.5u at 5 uA) on vnc.
xmpbn1 pbn vbp avdd avdd sg13_lv_pmos w=10u l=4u
xmpbn2 vbn vpc pbn avdd sg13_lv_pmos w=8u l=0.5u
* (xmbnc sits only 35 mV above its vdss at ff_cold and 31 mV below it at ff_hot at the
* swing ends, doc/margins.md: DR3, signoff/pending)
xmbnc vbn vnc nbn avss sg13_lv_nmos w=1.6u l=0.5u
xmbn1 nbn vbn avss avss sg13_lv_nmos w=2u l=4u
* NMOS cascode gate: vnc = Vgs of a load unit at 5 uA + 5 uA x 42 kohm (0.21 V). The cascode
* runs near weak inversion (Vgs ~ Vth), so the loads' Vds ~ Vdsat + 0.05 V, and o1
* (~0.48 V at 1.08 V) leaves the cascode little: 17 mV above its vdss at ss_hot at the
* swing ends (doc/margins.md), under DR3's 50 mV (signoff/pending). Fed by a plain PMOS
* unit: no room for a cascode between avdd and vnc (0.75 V) at 1.08 V, and its value
* needs no accuracy.
xmpnc1 vnc vbp avdd avdd sg13_lv_pmos w=10u l=4u
xrnc vnc vncd avss rppd w=1u l=162u
* the load unit's diode (2u/4u, as xmbn1) under the 42 kohm
xmbn2 vncd vncd avss avss sg13_lv_nmos w=2u l=4u
* PMOS cascode gate (DR3): Mr is a replica of the stage-2 PMOS at its current density
* (30u/0.3u at 100 uA -> 3u/0.3u at 10 uA); its gate r1 = avdd - Vsg2, i.e. o1's level.
* 5 uA through Rr (40 kohm) puts its drain r3 0.2 V above r1; Mc, a replica of the
* stage-1 PMOS cascode at its density (8u/0.5u at 5 uA), hangs from r3, so
* vpc = r3 - Vsg,casc and the fold nodes settle ~0.2 V above o1: the cascode's vdss
* (0.14 to 0.16 V) + ~50 mV, leaving Vsg2 - 0.2 V across the PMOS sources (DR3).
xmr r3 r1 avdd avdd sg13_lv_pmos w=3u l=0.3u
xrr r3 r1 avss rppd w=1u l=154.5u
* vtn unit: the 5 uA through Rr
xmnr r1 vtn avss avss sg13_lv_nmos w=4u l=3u
xmc vpc vpc r3 avdd sg13_lv_pmos w=8u l=0.5u
* vtn unit: the 5 uA through Mc
xmnc vpc vtn avss avss sg13_lv_nmos w=4u l=3u
* Trim DAC reference: 2 uA, a 2/5 copy of the PMOS unit, cascoded like the sources.
xmtr1 ptr vbp avdd avdd sg13_lv_pmos w=4u l=4u
xmtr2 ibtr vpc ptr avdd sg13_lv_pmos w=3.2u l=0.5u
* --- estimated wire loads (until drawn) ---
xw1 vncd avss cparasitic c=3f
xw2 r1 avss cparasitic c=3f
xw3 r3 avss cparasitic c=3f
xw4 pbp avss cparasitic c=3f
xw5 pbn avss cparasitic c=3f
xw6 nbn avss cparasitic c=3f
xw8 ptr avss cparasitic c=3f
.ends abat_bias
