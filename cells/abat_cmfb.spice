* abat_cmfb: continuous-time common-mode feedback (architecture: Blocks, abat_cmfb; DR13, DR14).
* Resistive sense of outp/outn, a degenerated NMOS error pair, and a PMOS diode whose gate
* is the steered PMOS share's gate in abat_stage1 (vcmfb).
* Polarity (DR4): the sensed CM rising takes more current through the cms-side device and its
* diode, pulling vcmfb down: more PMOS current into the fold nodes, o1 up, stage 2 down.
*
* Headroom (DR13): the pair runs in weak inversion (Vgs ~0.36 V at 20 uA, ss, -10 C), so
* with 0.6 V gates its sources sit near 0.24 V, ~0.1 V above its tail units' Vdsat, and its
* drains (vcmfb, avdd - Vsg ~0.44 V at 1.08 V) leave it ~0.2 V. No level shift is needed on
* this kit. (A 0.125 V shift was tried: it left the pair with 30 mV of Vds at ss, -10 C.)
* Output CM accuracy: a ratio error dI between the CMFB tail and the stage-1 currents it
* balances moves the output CM by dI over the CMFB transconductance (~130 uS a fold, CM
* loop below); so the stage-1 tail units sit behind 3.3 kohm, near the CMFB tails' Vds
* (0.33 V against 0.28 V at tt), see abat_stage1. (The bias's vbp unit does not: see
* abat_bias for why that error is small.)
* CM loop: 1/(2/gm + Rdeg) ~ 1/10.6k a side of the pair, 1.4:1 in the steered mirror:
* ~130 uS a fold, which with the sense's 0.83 into Cc = 2.8 pF crosses over near 6 MHz
* (>= 2 MHz). The diode's ~165 uS over ~1.2 pF on vcmfb (0.87 pF of it the steered
* gates) puts the vcmfb pole near 20 MHz, above it (DR14).
* Power-down: pd at avdd pulls vcmfb to avdd (the steered share and the diodes off), opens
* the sense and pulls cms to avss; the tails are off with vtn at avss.
.subckt abat_cmfb outp outn vocm vcmfb vpc vtn pd avdd avss
* Sense: 250 kohm of rhigh a side (>= 200 kohm; 0.4 uA at full swing), 184 squares:
* w 0.5u, l 92u. Shunt cap_cmim 0.25 pF across each (12.9 um square): the sense node's pole
* (125 kohm with 0.5 pF + the pair's gate) and the zero (250 kohm x 0.25 pF) nearly cancel,
* so the sense stays flat (0.83 at high frequency) through the CM crossover. Differentially
* the two caps put 0.125 pF across the outputs, small beside the 2 pF loads.
xrsp outp sensep avss rhigh w=0.5u l=92u
xrsn outn sensen avss rhigh w=0.5u l=92u
xcsp outp sensep cap_cmim w=12.9u l=12.9u
xcsn outn sensen cap_cmim w=12.9u l=12.9u
* Sense switches: 6u/0.13u PMOS, 7.7 kohm at ss, -10 C with the node at 0.6 V (3% of the
* sense; an NMOS does not turn on there). Powered down they open the only DC path
* between outp and outn, which a held differential input would drive through Rin and Rf.
xssp cms pd sensep avdd sg13_lv_pmos w=6u l=0.13u ng=2
xssn cms pd sensen avdd sg13_lv_pmos w=6u l=0.13u ng=2
* Error pair: W/L 20u/1u, 20 uA each, weak/moderate inversion (gm ~350 uS), degenerated;
* kept small so its gate (~0.1 pF) loads the sense node little.
xmea vcmfb cms sa avss sg13_lv_nmos w=20u l=1u ng=4
xmeb dref vocm sb avss sg13_lv_nmos w=20u l=1u ng=4
* Degeneration 5 kohm between the split sources (rppd w 1u l 19u) sets the loop gain.
xrdeg sa sb avss rppd w=1u l=19u
* Split tails: 4 bias units (w 4u l 3u, 5 uA each) per side on vtn.
xmta sa vtn avss avss sg13_lv_nmos w=4u l=3u m=4
xmtb sb vtn avss avss sg13_lv_nmos w=4u l=3u m=4
* PMOS diodes, 20 uA: 20u/2u, so each steered device (28u/2u in abat_stage1) mirrors
* 1.4:1 (28 uA). With the fixed share that feeds the loads, the pair's half and the DAC's
* constant draw at balance, and the diode's gm holds the vcmfb pole up against the
* steered devices' gates. Each is a wide-swing cascode diode (cascode on vpc, a replica
* of the stage-1 PMOS cascode at its density, 32u/0.5u at 20 uA): the diode sits at the
* fold nodes' Vsd, so the ratio holds. The vocm side's diode matches it for balance.
xmda pda vcmfb avdd avdd sg13_lv_pmos w=20u l=2u ng=4
xmdac vcmfb vpc pda avdd sg13_lv_pmos w=32u l=0.5u ng=4
xmdb pdb dref avdd avdd sg13_lv_pmos w=20u l=2u ng=4
xmdbc dref vpc pdb avdd sg13_lv_pmos w=32u l=0.5u ng=4
* Power-down: pd's inverter (l 0.5u, low leakage; a static pin) and the vcmfb pull-up, the
* smallest long device: it carries no current once the tails are off, and off it leaks
* 0.1 nA at ff, 70 C against the diodes' 20 uA and adds under 1 fF (its drain, an estimate) to vcmfb's 1.2 pF.
xmpdn npd pd avss avss sg13_lv_nmos w=0.5u l=0.5u
xmpdp npd pd avdd avdd sg13_lv_pmos w=1u l=0.5u
xsvcm vcmfb npd avdd avdd sg13_lv_pmos w=0.5u l=0.5u
* cms pull-down, the smallest long device: with the sense switches open, cms would float
* up to about 1.07 V and hold the pair on, which then carries its tails' leakage (135 nA
* at ff, 70 C) from the vcmfb pull-up
xscms cms pd avss avss sg13_lv_nmos w=0.5u l=0.5u
.ends abat_cmfb
