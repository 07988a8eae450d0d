* abat_trimdac: sign-steered 6-bit trim DAC whose step tracks the input pair's gm
* I_lsb = gm_rep V_R / K with a 1/N replica of an input device, so the step at the OTA
* input is V_R / (N K) with N = 8, K = 40.
.subckt abat_trimdac fa fb tail vbp vtn ibtr trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ pd avdd avss

* pair common-mode level
* one input-device density diode on the pair's tail rebuilds the pair's gate level at g1;
* its 5 uA returns through the tail, so xp and xn carry no sense resistor and no noise
xmg g1 g1 tail avss sg13_lv_nmos w=24u l=0.6u ng=4
xpg g1 vbp avdd avdd sg13_lv_pmos w=10u l=4u

* V_R
* 1.3 uA through 46 kohm: 60 mV, from the sensed level down to g2
xrv g1 g2 avss rppd w=1u l=176.6u
* ibtr diode as two copy units: a narrow copy of a wide diode drifts with temperature
xnb ibtr ibtr avss avss sg13_lv_nmos w=2u l=8u m=2
xnv1 pv ibtr avss avss sg13_lv_nmos w=2u l=8u
xnv2 g2 ibtr avss avss sg13_lv_nmos w=2u l=8u
* wide, long diode: xpv2 stays saturated with 0.3 V at 1.08 V
xpv pv pv avdd avdd sg13_lv_pmos w=8u l=8u
xpv2 g1 pv avdd avdd sg13_lv_pmos w=8u l=8u

* gm replica
* two 6u fingers at 2.5 uA each: the input devices' density, length and VSB (N = 8)
xm1 d1 g1 ts avss sg13_lv_nmos w=12u l=0.6u ng=2
xm2 d2 g2 ts avss sg13_lv_nmos w=12u l=0.6u ng=2
xmt ts vtn avss avss sg13_lv_nmos w=4u l=3u
* diode loads near the current ratio I1/I2 (about 2.7) so d1 and d2 sit level
xp1 d1 d1 avdd avdd sg13_lv_pmos w=30u l=3u ng=5
xp2 d2 d2 avdd avdd sg13_lv_pmos w=12u l=3u ng=2

* subtraction
* half copies of I1 and I2; x keeps (I1 - I2)/2
xp1c x d1 avdd avdd sg13_lv_pmos w=15u l=3u ng=5
xp2c q d2 avdd avdd sg13_lv_pmos w=6u l=3u
* cascoded sink mirror at the reference's density, 140 um2 a side for a 0.4% copy error
xnqc q q qm avss sg13_lv_nmos w=0.5u l=6u m=14
xnq qm qm avss avss sg13_lv_nmos w=0.5u l=20u m=14
xnqc2 x q qo avss sg13_lv_nmos w=0.5u l=6u m=14
xnq2 qo qm avss avss sg13_lv_nmos w=0.5u l=20u m=14

* reference mirror
* dI/2 into 20 sink units: K = 40; m-copies scale every bit alike (a step error, no DNL)
xnrc x x nref avss sg13_lv_nmos w=0.5u l=6u m=20
xnr nref nref avss avss sg13_lv_nmos w=0.5u l=20u m=20
* gate-line filter: 250 kohm with the sinks' gates, corner above 50 kHz for start-up
xrf nref ng avss rppd w=0.5u l=487u

* binary sinks
* unit 0.5u/20u: 1.8% current sigma; bit k is 2^k separate units, as drawn in the array
* bits 1 to 5 split into interleaved halves: unselected, one half to each fold (common
* mode), so the DAC draws 62 or 63 units at every code; bit 0 dumps to avdd
* PMOS steering, the folds being too high for NMOS switches; switch widths follow the
* bit's current so that a fold at 0.69 V (ss, -10 C, low rppd) still turns them on

* bit 0: 1 unit
xs0_00 c0 ng avss avss sg13_lv_nmos w=0.5u l=20u
xc0 n0 x c0 avss sg13_lv_nmos w=0.5u l=6u m=1
xd0 n0 trim0 avdd avdd sg13_lv_pmos w=0.5u l=0.5u
xt0 n0 t0b sum avdd sg13_lv_pmos w=0.5u l=0.5u

* bit 1: 2 units
xs1_00 c1a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs1_01 c1b ng avss avss sg13_lv_nmos w=0.5u l=20u
xc1a n1a x c1a avss sg13_lv_nmos w=0.5u l=6u m=1
xc1b n1b x c1b avss sg13_lv_nmos w=0.5u l=6u m=1
xd1a n1a trim1 fa avdd sg13_lv_pmos w=0.5u l=0.5u
xd1b n1b trim1 fb avdd sg13_lv_pmos w=0.5u l=0.5u
xt1a n1a t1b sum avdd sg13_lv_pmos w=0.5u l=0.5u
xt1b n1b t1b sum avdd sg13_lv_pmos w=0.5u l=0.5u

* bit 2: 4 units
xs2_00 c2a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs2_01 c2b ng avss avss sg13_lv_nmos w=0.5u l=20u
xs2_02 c2a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs2_03 c2b ng avss avss sg13_lv_nmos w=0.5u l=20u
xc2a n2a x c2a avss sg13_lv_nmos w=0.5u l=6u m=2
xc2b n2b x c2b avss sg13_lv_nmos w=0.5u l=6u m=2
xd2a n2a trim2 fa avdd sg13_lv_pmos w=0.5u l=0.5u
xd2b n2b trim2 fb avdd sg13_lv_pmos w=0.5u l=0.5u
xt2a n2a t2b sum avdd sg13_lv_pmos w=0.5u l=0.5u
xt2b n2b t2b sum avdd sg13_lv_pmos w=0.5u l=0.5u

* bit 3: 8 units
xs3_00 c3a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs3_01 c3b ng avss avss sg13_lv_nmos w=0.5u l=20u
xs3_02 c3a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs3_03 c3b ng avss avss sg13_lv_nmos w=0.5u l=20u
xs3_04 c3a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs3_05 c3b ng avss avss sg13_lv_nmos w=0.5u l=20u
xs3_06 c3a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs3_07 c3b ng avss avss sg13_lv_nmos w=0.5u l=20u
xc3a n3a x c3a avss sg13_lv_nmos w=0.5u l=6u m=4
xc3b n3b x c3b avss sg13_lv_nmos w=0.5u l=6u m=4
xd3a n3a trim3 fa avdd sg13_lv_pmos w=1u l=0.5u
xd3b n3b trim3 fb avdd sg13_lv_pmos w=1u l=0.5u
xt3a n3a t3b sum avdd sg13_lv_pmos w=1u l=0.5u
xt3b n3b t3b sum avdd sg13_lv_pmos w=1u l=0.5u

* bit 4: 16 units
xs4_00 c4a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs4_01 c4b ng avss avss sg13_lv_nmos w=0.5u l=20u
xs4_02 c4a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs4_03 c4b ng avss avss sg13_lv_nmos w=0.5u l=20u
xs4_04 c4a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs4_05 c4b ng avss avss sg13_lv_nmos w=0.5u l=20u
xs4_06 c4a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs4_07 c4b ng avss avss sg13_lv_nmos w=0.5u l=20u
xs4_08 c4a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs4_09 c4b ng avss avss sg13_lv_nmos w=0.5u l=20u
xs4_10 c4a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs4_11 c4b ng avss avss sg13_lv_nmos w=0.5u l=20u
xs4_12 c4a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs4_13 c4b ng avss avss sg13_lv_nmos w=0.5u l=20u
xs4_14 c4a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs4_15 c4b ng avss avss sg13_lv_nmos w=0.5u l=20u
xc4a n4a x c4a avss sg13_lv_nmos w=0.5u l=6u m=8
xc4b n4b x c4b avss sg13_lv_nmos w=0.5u l=6u m=8
xd4a n4a trim4 fa avdd sg13_lv_pmos w=2u l=0.5u
xd4b n4b trim4 fb avdd sg13_lv_pmos w=2u l=0.5u
xt4a n4a t4b sum avdd sg13_lv_pmos w=2u l=0.5u
xt4b n4b t4b sum avdd sg13_lv_pmos w=2u l=0.5u

* bit 5: 32 units
xs5_00 c5a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_01 c5b ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_02 c5a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_03 c5b ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_04 c5a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_05 c5b ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_06 c5a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_07 c5b ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_08 c5a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_09 c5b ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_10 c5a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_11 c5b ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_12 c5a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_13 c5b ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_14 c5a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_15 c5b ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_16 c5a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_17 c5b ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_18 c5a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_19 c5b ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_20 c5a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_21 c5b ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_22 c5a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_23 c5b ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_24 c5a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_25 c5b ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_26 c5a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_27 c5b ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_28 c5a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_29 c5b ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_30 c5a ng avss avss sg13_lv_nmos w=0.5u l=20u
xs5_31 c5b ng avss avss sg13_lv_nmos w=0.5u l=20u
xc5a n5a x c5a avss sg13_lv_nmos w=0.5u l=6u m=16
xc5b n5b x c5b avss sg13_lv_nmos w=0.5u l=6u m=16
xd5a n5a trim5 fa avdd sg13_lv_pmos w=4u l=0.5u
xd5b n5b trim5 fb avdd sg13_lv_pmos w=4u l=0.5u
xt5a n5a t5b sum avdd sg13_lv_pmos w=4u l=0.5u
xt5b n5b t5b sum avdd sg13_lv_pmos w=4u l=0.5u

* sign: sum to fa when trim6 = 1, to fb when trim6 = 0; 8u for up to 6 uA
xsa sum t6b fa avdd sg13_lv_pmos w=8u l=0.5u
xsb sum trim6 fb avdd sg13_lv_pmos w=8u l=0.5u

* pin inverters
xi0p t0b trim0 avdd avdd sg13_lv_pmos w=0.5u l=0.3u
xi0n t0b trim0 avss avss sg13_lv_nmos w=0.3u l=0.3u
xi1p t1b trim1 avdd avdd sg13_lv_pmos w=0.5u l=0.3u
xi1n t1b trim1 avss avss sg13_lv_nmos w=0.3u l=0.3u
xi2p t2b trim2 avdd avdd sg13_lv_pmos w=0.5u l=0.3u
xi2n t2b trim2 avss avss sg13_lv_nmos w=0.3u l=0.3u
xi3p t3b trim3 avdd avdd sg13_lv_pmos w=0.5u l=0.3u
xi3n t3b trim3 avss avss sg13_lv_nmos w=0.3u l=0.3u
xi4p t4b trim4 avdd avdd sg13_lv_pmos w=0.5u l=0.3u
xi4n t4b trim4 avss avss sg13_lv_nmos w=0.3u l=0.3u
xi5p t5b trim5 avdd avdd sg13_lv_pmos w=0.5u l=0.3u
xi5n t5b trim5 avss avss sg13_lv_nmos w=0.3u l=0.3u
xi6p t6b trim6 avdd avdd sg13_lv_pmos w=0.5u l=0.3u
xi6n t6b trim6 avss avss sg13_lv_nmos w=0.3u l=0.3u


* wake-up bypass of the gate-line filter
* xfn shorts xrf while powered down and for 3.5 to 3.9 us after pd falls, so that ng follows
* nref through the reference diode; it is open in operation, so the filter and its noise
* stay as they were

* timer
* holds timer at avss while powered down; l 0.5u keeps its leakage small in operation
xtr timer pd avss avss sg13_lv_nmos w=0.5u l=0.5u
* a 95th of a vbp unit by W/L (64 to 79 nA at four corners); off while vbp is pulled to avdd
xtch timer vbp avdd avdd sg13_lv_pmos w=0.5u l=19u
* 36 um2, inverted up to the inverter's threshold, so the ramp is linear. A PMOS: the supply
* sits across it only while powered down, where its gate leaks 14 nA at ff, 70 C (an NMOS
* capacitor held at avdd there took 0.23 uA); 0 V across it in operation.
xtcap avdd timer avdd avdd sg13_lv_pmos w=12u l=3u ng=2

* inverter
* pd's inverter sizes; it draws current only while timer crosses its threshold
xbn bypass timer avss avss sg13_lv_nmos w=0.5u l=0.5u
xbp bypass timer avdd avdd sg13_lv_pmos w=1u l=0.5u

* switch across xrf
* NMOS alone: nref stays under 0.39 V, where 0.5u/0.5u is under 10.3 kohm at ss, -10 C,
* 1.08 V; the smallest device puts the least charge on ng's 6 pF when it opens
xfn nref bypass ng avss sg13_lv_nmos w=0.5u l=0.5u

.ends abat_trimdac
