* abat_stage1: folded-cascode first stage, NMOS input pair
* Polarity: xp's device drains fold a, which feeds o1a and drives o2n.
.subckt abat_stage1 xp xn o1a o1b fa fb tail vcmfb vbp vpc vbn vnc vtn avdd avss

* input pair
* 96u/0.6u at 20 uA each: deep weak inversion for the most gm1 a microamp (noise)
xm1a fa xp tail avss sg13_lv_nmos w=96u l=0.6u ng=16
xm1b fb xn tail avss sg13_lv_nmos w=96u l=0.6u ng=16

* tail, 45 uA
* nine 5 uA units: 40 uA for the pair and 5 uA from the trim DAC's level diode
xmt tailu vtn avss avss sg13_lv_nmos w=4u l=3u m=9
* 3.3 kohm drops 0.15 V so the units sit near the CMFB tails' Vds (output CM accuracy)
xrt tail tailu avss rppd w=1u l=12.6u

* PMOS sources, fixed share
* six 10u/4u units, 30 uA: below the 35 uA NMOS loads, so late inputs cannot latch low
xmpfa fa vbp avdd avdd sg13_lv_pmos w=60u l=4u ng=12
xmpfb fb vbp avdd avdd sg13_lv_pmos w=60u l=4u ng=12

* PMOS sources, CMFB-steered share
* 28u/2u against the CMFB's 20u/2u diode: 28 uA, the loads, the pair's half and the DAC's
* draw less the fixed share
xmpsa fa vcmfb avdd avdd sg13_lv_pmos w=28u l=2u ng=5
xmpsb fb vcmfb avdd avdd sg13_lv_pmos w=28u l=2u ng=5

* PMOS cascodes
* 35 uA; short L for a high fold-node pole
xmca o1a vpc fa avdd sg13_lv_pmos w=56u l=0.5u ng=10
xmcb o1b vpc fb avdd sg13_lv_pmos w=56u l=0.5u ng=10

* NMOS cascodes
* 12u/0.5u at 35 uA: Vdsat about 0.1 V under the loads' 0.2 V
xmnca o1a vnc na avss sg13_lv_nmos w=12u l=0.5u ng=2
xmncb o1b vnc nb avss sg13_lv_nmos w=12u l=0.5u ng=2

* NMOS loads
* seven 2u/4u units, 35 uA: high Vdsat keeps gm (noise) low, long L for matching
xmna na vbn avss avss sg13_lv_nmos w=14u l=4u ng=7
xmnb nb vbn avss avss sg13_lv_nmos w=14u l=4u ng=7

.ends abat_stage1
