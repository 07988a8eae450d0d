* abat_stage2: PMOS common source per side, NMOS sink, Miller Cc with nulling Rz
* Polarity: o1a, the xp branch of stage 1, drives o2n.
* Power-down: pd at avdd pulls o1a and o1b to avdd. With stage 1 off they would float, and a
* common-source device left on drives its output to avdd and about 9 uA a side through the
* network into the inputs' source. The sinks are off with vtn at avss, and their common
* source is cut from avss: the outputs float to the inputs' level, where the 46 units
* would leak about 17 nA each at ff, 70 C from the inputs through Rin and Rf.
.subckt abat_stage2 o1a o1b o2p o2n vtn pd avdd avss

* common source, the two interdigitated
* 30u/0.3u at about 110 uA: Vsg2 sets the room of stage 1's PMOS side, gm2 about 1.1 mS
xm2n o2n o1a avdd avdd sg13_lv_pmos w=30u l=0.3u ng=6
xm2p o2p o1b avdd avdd sg13_lv_pmos w=30u l=0.3u ng=6

* sinks
* 23 units, 115 uA: 1.25 x the falling edge's 92 uA (Cc, load, Rf, sense); 1.2 x past xmsw at ss_cold
xm3n o2n vtn sinks avss sg13_lv_nmos w=4u l=3u m=23
xm3p o2p vtn sinks avss sg13_lv_nmos w=4u l=3u m=23

* compensation
* Cc 2.8 pF (43.2 um square): w_u = gm1/(2 Cc) above 10 MHz at ss, 70 C, slew 14 V/us
* Rz 1.5 kohm about (1 + C_L/Cc)/gm2 puts the zero in the left half plane
xrzn o1a zn avss rppd w=1u l=5.5u
xccn zn o2n cap_cmim w=43.2u l=43.2u
xrzp o1b zp avss rppd w=1u l=5.5u
xccp zp o2p cap_cmim w=43.2u l=43.2u

* power-down
* pd's inverter: l 0.5u for low leakage (4 nA at ff, 70 C; a static pin)
xmpdn npd pd avss avss sg13_lv_nmos w=0.5u l=0.5u
xmpdp npd pd avdd avdd sg13_lv_pmos w=1u l=0.5u
* o1 pull-ups: no current to carry once stage 1 is off, so the smallest long device; off,
* it leaks 0.1 nA into o1 at ff, 70 C (under a microvolt of offset through gm1) and adds
* under 1 fF (its drain, an estimate) beside o1's Miller-multiplied Cc
xsoa o1a npd avdd avdd sg13_lv_pmos w=0.5u l=0.5u
xsob o1b npd avdd avdd sg13_lv_pmos w=0.5u l=0.5u
* sinks' switch, on the axis: 60u/0.13u drops about 3 mV under both sides' 230 uA at ss,
* -10 C, 1.08 V, which takes 4% from the sinks' current (20u took 12%), leaving them 1.2 x
* their 92 uA there; off below the sinks, it leaks about 30 nA at ff, 70 C, the short
* device least per width
xmsw sinks npd avss avss sg13_lv_nmos w=60u l=0.13u ng=20
.ends abat_stage2
