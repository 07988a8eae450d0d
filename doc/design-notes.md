# Design notes

Each design failure met while building ABAT, with its cause and fix, and the checks made
on the kit before relying on it. Figures from before the core was drawn are schematic;
later runs simulate the extracted core (from note 60 on, all five drawn blocks extracted)
unless a note says schematic. Each figure names
the run or bench that made it. "Harness" means a plain ngspice run of a bench deck
with the kit's models at one corner, outside signoff, made while designing.

## Checks on the kit

- rppd makes thermal noise (DR2): 16 kohm of rppd (w 2u, l 123.2u) from a noiseless source
  into an open node, `.noise` at 27 C: 16.26 nV/rtHz against sqrt(4kTR) = 16.29 nV/rtHz
  (plain ngspice run).
- Flicker on one device (DR11), gate-referred at 1 Hz, tt, 27 C (plain ngspice runs):
  input device 36u/1.2u at its bias 2.35 uV/rtHz; PMOS source 16u/2u at 23 uA 5.16 uV/rtHz;
  NMOS load 10u/4u at 27 uA 2.65 uV/rtHz. The PMOS sources were the largest share, which
  set their area (now 200 um2 each).
- Output conductance of the NMOS bias unit (plain ngspice run): a 4u/1u unit's current rose
  ~18% from Vds 0.35 V to 0.9 V, a 4u/3u unit's 7.5% from 0.35 V to 0.6 V; the unit is
  4u/3u.
- A wide single finger does not scale in the kit's model (trim DAC notes below): fingers
  are kept at 6 um or less in the blocks where ratios matter.
- The kit's KLayout deck, as signoff's drc runs it, checks LU.b per Activ shape (a shape
  passes once any part of it lies within 20 um of a substrate tie) and M1.f to M5.f
  against the metal's own wide part, which finds a narrow line beside a wide plate but
  not two wide plates facing each other (the deck's expression on 14 um plates 0.5 um
  apart, in KLayout 0.30.8 and in its 0.30.12 Python module). layout/rules.py checks both
  rules on every part and every pair (`make rules`, README, Known issues).

## Design failures (cause, fix)

1. Output common mode 45 mV above vocm (harness, tt). Cause: the CMFB's transconductance
   (~30 uS a side, degenerated for the CM loop's bandwidth) turns every current-ratio
   error between the stage-1 sources, loads and tail and the CMFB's own tail into CM error,
   and the ratios erred by channel-length modulation (PMOS diodes at Vsd 0.6 V against
   sources at 0.25 V; NMOS units 18% apart between Vds 0.3 V and 0.9 V). Fix: wide-swing
   cascode diodes for the PMOS lines (the diode sits at the fold nodes' Vsd), NMOS units
   of 4u/3u, and 5 kohm in series with the stage-1 tail so its units sit at the CMFB
   tails' Vds. Output CM now 2 to 6 mV above vocm (harness, five corners).
2. A 0.125 V level shift of both CMFB inputs (1 uA into 125 kohm a side) raised the error
   pair's sources to ~0.45 V to match the tail units' Vds, but left the pair's drain
   (vcmfb, avdd - Vsg ~0.44 V at 1.08 V) only 30 mV above them at ss, -10 C: CM loop
   crossover fell from 5 to 0.9 MHz. Fix: no shift; the NMOS pair in weak inversion has
   ~0.25 V on its sources at ss, -10 C with 0.6 V gates (DR13 holds without it).
3. Zero-current state of the bias (first whole-buffer signoff run, startup at ss, -10 C:
   outputs settled at 0.546 V instead of 0.603 V). Cause: the vbp reference unit was
   cascoded on vnc, and vnc was fed from vbp: with both off the loop stayed off. Fix: no
   cascode there (its current error scales the stage-1 fixed share and loads alike, and
   only their 5 uA difference moves the CMFB balance); no bias loop now has a zero state.
4. Noise 180.5 uVrms at ss, 70 C against 180 (harness): flicker 14 uV/rtHz at 1 Hz and
   54 nV/rtHz flat at the buffer input. Causes: the PMOS sources' flicker and gm, the
   NMOS loads, and gm1 of a 36u/1.2u pair. Fixes, tried one at a time at ss, 70 C (harness):
   NMOS loads of 4x the area: 175.1; pair 36u/2.4u: 193 (worse); pair 72u/1.2u: 162.1;
   pair 72u/0.6u: 156.9 (kept: the same area, deeper weak inversion, higher gm1, so every
   other device's noise refers to the input divided by more). PMOS sources enlarged to
   200 um2 with a lower W/L.
5. CM phase margin 30 to 53 deg after the PMOS sources grew to 64 um2 a half (harness):
   the vcmfb line (steered devices' and diode's gates) put a pole near 5 MHz, at the CM
   crossover (DR14). Fix: the steered share keeps the sources' W/L at a quarter of the
   area (20u/2u), the CMFB diode is 1:1 with it at 20 uA, and 0.25 pF shunt caps keep the
   sense node flat: CM margin 69 to 78 deg.
6. Headroom below PSP's vdss (DR3; harness margins): PMOS cascodes -15 mV at tt and
   -50 mV at ff, 70 C, PMOS sources 20 mV. Cause: Vsg2 is only ~0.46 V at ff, 70 C, and the
   cascode's vdss is 0.14 to 0.16 V. Fix: cascodes 48u/0.5u, the fold-to-o1 gap set to
   0.2 V in abat_bias, PMOS sources at W/L 10, stage 2 at 30u/0.3u. What is still below
   50 mV is listed in doc/margins.md and signoff/pending.
7. Output CM at 0.457 V in a margins run (harness, tt): an edit meant to resize the CMFB
   diodes with the steered devices had not matched the file, so the diodes stayed at
   8u/2u against steered devices of 20u/2u and mirrored 2.5:1. Fix: diodes 20u/2u;
   found because the margins table showed the vocm side's diode in triode.
8. Operating points (first whole-buffer signoff runs, single-threaded): ngspice's op failed
   at random points, mostly at ss, -10 C: Newton, gmin and source stepping failed and left
   NaN behind, so its pseudo-transient fallback failed too ("timestep too small"). The
   same decks converged multi-threaded, and with any one resistor made ideal: the failures
   followed rounding, not one device. Tried and not enough (harness, 40 points: five
   corners x codes 0, 6, 63, 127 x vid 0, 0.1 V): noopiter (6 hard failures), rshunt,
   gminsteps, srcsteps, reltol 1e-3, klu, pivrel, .nodeset seeds of every net (5 to 6).
   Fix: ngspice's pseudo-transient method as the first and only op method, `optran 0 0 0
   50n 20u 0` in the start-up file ([spice] init): 0 failures in the 40 points, and where
   Newton had converged the two agree within 1 uV at the outputs. The tester accepts a
   pseudo-transient op only as that first method (tests/test_ngspice.py) and still refuses
   it as a fallback after failed stepping.
9. The plan's example fault, Rz shorted, does not fail pm_dm: with Rz = 0 the DM phase
   margin is 58 to 62 deg (harness, tt and ff, -10 C), above the 55 deg limit. It is not
   a fault that the row catches, so it was not planted; the planted circuit fault is a
   decimal slip in Cc (0.2 pF), which takes pm_dm to 2 to 7 deg.
10. With the trim DAC joined, its full scale (up to 4.5 uA, trim DAC notes below) broke
    DR9's I_P >= 1.2 (I_T + 63 I_lsb) at I_P = 40 uA. Fix: I_P = 45 uA (fixed 25, steered
    20, NMOS load 30 uA); 47 uA since the steered share became 22 uA (note 13).
11. The tester's shared-library session (tester/ngspice.py): the library reads only
    ./.spiceinit or ~/.spiceinit, not $SPICE_USERINIT_DIR as the program does, so the kit's
    OSDI models were missing (seen with strace). Fix: start the library inside that folder,
    and fail if the file is missing. Also: ngSpice_Command returns 0 after a failed op and
    the failed op still makes an empty plot, so the output text, the new plot's name and
    the values are all checked.
12. An optran command given after the circuit is read is lost at `reset` (plain ngspice
    run): the setting goes in the start-up file, before the circuit.
13. Start-up missed at every corner (first whole `signoff run`, schematic): both rows read
    40 us (never settled) at code 127, though code 0 settled in 6.7 us and the late-input
    run in 0.4 us. Cause: the trim DAC dumped its unselected bits to avdd, so the current
    it drew from the fold nodes went from 0 at code 0 to 63 units (3.3 uA at tt, block
    bench) on one side at full code; half of it is common mode, which the CMFB (~75 uS a
    side from output CM to fold current, from the shifts below) turned into ~+22 mV of
    output CM (lp 0.616 V, ln 0.634 V at tt), and with the code's ~8 mV a side one output
    settled outside 0.6 V +- 20 mV. Fix (abat_trimdac): bits 1..5 split into
    two interleaved halves; an unselected bit sends one half to each fold node, so the
    DAC draws 62..63 units at every code and only the difference moves (bit 0 still dumps:
    ~0.3 mV). The constant ~1.6 uA a side moved the output CM to 624.6 mV (`signoff sim
    ... step --corner tt`, schematic); the steered PMOS share went from 20u to 22u
    (1.1 x the CMFB diode) to supply it at the CMFB's balance: 603.0 mV. Start-up then
    (`signoff sim ... startup`, schematic): 7.97 / 2.28 us at tt, 9.97 / 3.54 us at
    ss_cold, 6.39 / 1.26 us at ff_hot (supply ramp / late inputs).
14. `make margins` failed on its first run: benches/margins.py read the values from
    `signoff sim`'s printed summary, which shows only the first 30 of its 468 values
    ("and 438 more"). Fix: it reads the run's own log (run.log of each corner), and
    still fails when a value is missing.

## Block benches

Only the trim DAC's block bench is in the repository (benches/blocks/trimdac_tb.sp).
Stage 1, stage 2, the CMFB and the bias were first run before joining in harness decks
that were not kept, so "each block in a bench of its own, loaded by its next stage" is
shown by a committed bench for the trim DAC alone; the other blocks are shown only in
the whole-buffer benches of `signoff run`.

## Trim DAC (abat_trimdac)

First cut on its own bench (benches/blocks/trimdac_tb.sp), then joined to
stage 1. At joining, the replica was resized to the pair (w 12u, l 0.6u, ng 2 = 1/6 of the
72u/0.6u pair at the same current density; its tail one 4u/3u unit on vtn) and the
reference stack to 27 units (K = 54) for N = 6. The block bench, re-run with those sizes
(tt, 27 C, 1.2 V; its own start-up file, no optran): step 120.7 uV at the OTA input
(target 127), spread over -10/27/70 C x 1.08/1.2/1.32 V -4.0/+4.0% (budget +-5% at tt).
The notes below are from the bench with the first interface (replica
w 5u, N = 8, K = 40; tail unit 4u/1u); their figures are of that version.

### How it works

```
xp --300k--+                     xpv2 (1 uA)
xn --300k--+-- g1 ------------------+
              |  38k rppd (V_R = 41 mV)
              g2 -- xnv2 (1.08 uA, half copy of ibtr)
  xm1 (g1)   xm2 (g2)       w=5u l=0.6u each, one finger of an input device (N = 8)
     \_ ts _/  <- xmt        one tail unit on vtn (5 uA: 2.5 uA a device, the pair's density)
  xp1 diode (I1)  xp2 diode (I2)          W ratio 30:12, so d1 ~ d2
  xp1c = I1/2 -> x <- xnqc2/xnq2 sink I2/2 (cascoded copy of the xp2c -> xnqc/xnq stack)
  x keeps dI/2 -> xnrc/xnr stack (20 sink units) -> 250k rppd -> ng (sink gate line)
  ng -> 63 separate sink units (bit k = 2^k units), each bit cascoded (gate x),
        PMOS-steered to sum (trim_k = 1) or to avdd (trim_k = 0);
  sum -> fa (trim6 = 1) or fb (trim6 = 0) through PMOS switches; 7 pin inverters.
```

Since joining (design failure 13 above), bits 1..5 are split into two halves, and an
unselected bit sends one half to each fold node instead of to avdd; only bit 0 still
dumps. The block bench then reads the code's current as the difference fa - fb (tt, 27 C,
1.2 V): step and spread unchanged (120.7 uV, -4.0/+4.0%), difference at codes 0 and 64
25 pA, common-mode draw moving 26 nA from code 0 to full code (bit 0's unit), DNL
<= 0.003 LSB without mismatch; 12.1 uA from avdd plus ibtr's 2 uA (the bench's idd,
14.1 uA, counts both).
The block bench's neighbours are ideal: fa/fb are voltage sources at the fold level, vtn
comes from a diode fed by an ideal 5 uA, and ibtr is an ideal 2 uA. It shows the DAC
alone; the DAC with stage 1 and abat_bias around it is judged only in the whole-buffer
benches of `signoff run`.

I_lsb = dI/40 by sizes (dI/I_lsb measures 37 at tt). dI = gm_rep V_R less ~7..9% of
large-signal compression, so the step at the OTA input is I_lsb/gm1 ~ V_R/(8 x 37) x 0.93.
The V_R resistor was sized so that the step is 127 uV at tt, 27 C, 1.2 V.

Ports: `.subckt abat_trimdac fa fb xp xn vtn ibtr trim6 trim5 trim4 trim3 trim2 trim1 trim0
avdd avss`.

### Measured (bench, schematic)

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| step I_lsb/gm1 at 27 C 1.2 V (uV, OTA input) | 127.15 | 132.70 | 121.31 | 127 |
| step over -10/27/70 C x 1.08/1.2/1.32 V (uV) | 122.5..131.9 | 127.1..138.2 | 117.4..125.4 | |
| spread over V and T vs the 27 C 1.2 V value | -3.7 / +3.7 % | -4.2 / +4.2 % | -3.2 / +3.3 % | +-5 % at tt |
| spread vs 127 uV | -3.6 / +3.8 % | +0.0 / +8.8 % | -7.6 / -1.3 % | +-10 % all corners |
| gm1 of the bench's pair replica (uS) | 464..579 | 447..558 | 485..606 | |
| I_lsb (nA) | 60.8..71.9 | 61.2..72.1 | 60.4..71.9 | 35..70 |
| full scale at 27 C 1.2 V (uA) | 4.16 | 4.18 | 4.15 | |
| DNL, nominal devices (LSB) | 0.001 | 0.001 | 0.001 | 0.5 |
| current at codes 0 and 64 (pA) | 6..75 | 3..21 | 3..349 | "leakage" |
| current on the unselected side at full code (pA) | <= 1.3 | <= 1.0 | <= 2.2 | |
| current from avdd + ibtr's 2 uA (uA) | 18.3..18.8 | 17.8..18.3 | 18.8..19.3 | <= 20 |
| DC current each of xp/xn (nA, common mode) | 0.5..15.9 | 3.4..20.6 | 2.5..14.4 | "pA..nA" |
| gate-line filter corner, -10/27/70 C (kHz) | 118/116/112 | 112/110/107 | 125/123/119 | >= 50 |
| start-up, full code: within 10% / 1% (us from ramp start; ramp 10 us) | 10.8 / 13.9 | 11.0 / 14.3 | 10.7 / 13.6 | ramp + 5 |

Both sides (fa and fb) give the same step to the printed digits; all 128 codes at 27 C
1.2 V: DNL <= 0.001 LSB, INL <= 0.003 LSB (endpoint line) at each process.

Noise at full code (127), referred to the buffer input (2 i_n/gm1), 1 Hz..10 MHz, at
-10 / 27 / 70 C, 1.2 V:

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| integrated (uVrms) | 18.0 / 19.6 / 21.4 | 18.2 / 19.9 / 21.8 | 17.7 / 19.2 / 21.0 | 37.4 (the two rows below together) |
| flicker part, estimate (uVrms) | 15.1 / 16.6 / 18.2 | 15.4 / 16.9 / 18.6 | 14.8 / 16.2 / 17.8 | 20 |
| white part as a flat density over 10 MHz (nV/rtHz) | 3.1 / 3.3 / 3.6 | 3.1 / 3.3 / 3.6 | 3.1 / 3.3 / 3.5 | 10 |
| white density below the filter corner (nV/rtHz) | 22.6 / 24.5 / 26.8 | 23.3 / 25.2 / 27.5 | 21.8 / 23.7 / 25.9 | see below |

The white/flicker split is an estimate: S(f) = S_w + A/f is fitted at 1 Hz and 10 Hz, the
white part is S_w times the one-pole noise bandwidth (pi/2) f_3dB, and the flicker part is
what remains of the integral. Of the flicker power at 1 Hz (tt, 27 C, full code), the
replica pair gives 59%, the PMOS loads and their copies 24%, the replica's tail unit 14%,
the V_R chain 2.4%, the mirrors and sinks under 1%. The bench's vtn is quieted with 1 F
and ibtr is ideal: noise on vtn and on ibtr from abat_bias is not in these figures (see
"Connecting it").

Mismatch (20 samples, seeds 1..20, mos_tt_mismatch and res_typ_mismatch, 27 C 1.2 V,
full code and single bits on fa; a scratch deck made from the bench):

| figure | value |
|---|---|
| step mean / sigma | 127.7 uV / 8.9 uV (7.0%), range 115.4..148.4 uV |
| DNL from the bit weights, max / mean | 0.29 / 0.14 LSB |
| step change 27 C -> -10 C / 70 C, per sample | -4.1 .. -2.3 % / +2.7 .. +4.7 % |
| DC current into xp, max | 24 nA |

Step sigma is the replica pair's threshold mismatch (~3.2 mV sigma between two
w=5u l=0.6u devices against 41 mV of V_R).

### Not met, or met with thin margin

- "10 nV/rtHz flat" as a spectral density: below the filter corner the trim path is
  22..28 nV/rtHz at the buffer input. As the share of the flat budget over 10 MHz (the
  architecture's noise row integrates to 10 MHz), it is 3.1..3.6 nV/rtHz. Which reading holds
  is still open.
- Flicker at full code is 18.6 uV at ss, 70 C (estimate) against 20, without abat_bias's
  noise on ibtr and vtn.
- The DC current from xp/xn is tens of nA (common mode), not "a few pA..nA": it is the
  difference between the top PMOS current (xpv2) and the V_R sink (xnv2). Each of
  xp/xn gets it through 300 kohm, into ~8 kohm of network: ~0.1 mV of common-mode shift;
  the differential part is only the rppd mismatch of the two sense resistors.
- V/T tracking: +-3.7% nominal at tt; one mismatch sample moved +4.7% from 27 to 70 C at
  1.2 V alone. Every term grows the step with temperature: large-signal compression of
  the replica (~2.4%), the drift of d1 - d2 through the replica's output conductance
  (~1.7%), rppd's TC (+170 ppm/K, ~1.4%).
- Corners: +8.8% at ss, 70 C and -7.6% at ff, -10 C against +-10%. V_R is a current
  from iref times rppd, so rppd's +-10% sheet corner goes straight into the step.
- Area (estimate from the sizes, not drawn): about 1100 um2 of long NMOS units, 330 um2
  of cascodes, 320 um2 of PMOS, about 1000 um2 of rppd bodies (2 x 300k, 250k, 38k) before
  spacing.

### Connecting it

- fa is the xp device's fold node, fb the xn device's; trim6 = 1 sinks from fa.
  Full scale is up to 4.5 uA (63 x 72 nA at the cold corners): DR9's
  I_P >= 1.2 (I_T + 63 I_lsb) is 53.4 uA with I_T = 40 uA.
- ibtr: 2 uA into a diode (w=2u l=8u m=2) at 0.35 V at tt. Its relative noise reaches
  the trim current one to one: at full code, each 1e-4 of integrated relative flicker on
  ibtr is 1.6 uV at the buffer input.
- vtn: one tail unit's gate. The replica's tail current sets dI directly, so noise on
  vtn moves the trim current in proportion; the main tail moves gm1 by the same
  fraction, which cancels it for a threshold-type offset but not for a load-current one.
- xp/xn: gates only through 300 kohm each, plus 10 fF of wire load; up to ~20 nA of
  common-mode DC (above).
- Operating points: at ss, 27 C, 1.08 V and one code, plain Newton returned a false
  point (gate line at -7e13 V, reference stack at -0.7 V) with no message. The bench
  uses `option noopiter` and rejects any point whose internal nodes leave 0.05 V..avdd.
  Whole-buffer decks can meet the same false point: check `v(...ng)` of the DAC
  (~0.3 V) and `v(...x)` (~0.5..0.7 V).
- The bench's gm1 (519 uS at tt, 27 C) is from an ideal-fed replica of the pair; the
  step tracks whatever gm1 the real stage has.
- Runs: one process corner a run, ~13 s each on one thread. Other corners are sed copies
  of the bench (`mos_tt -> mos_ss`, `res_typ -> res_wcs`, `cap_typ -> cap_wcs`, or bcs for
  ff); the include path is relative to the bench's folder.

### Design failures (cause and fix)

1. Flicker over budget (first cut, V_R = 22 mV): 29.7 uV integrated at full code
   (7.6 uV/rtHz at 1 Hz), mostly the replica pair's flicker, whose size is fixed. Fix:
   V_R = 41 mV (16.6 uV of flicker, estimate); the price is more compression of the
   replica's response and so more spread over temperature.
2. Step drifting +5.5% over temperature: a single PMOS diode took dI at d1 while xp2 took
   I2 at d2; their ratio moves with temperature, d1 - d2 moved 17 mV, and the replica's
   output conductance turned that into step. Fix: a diode on each side sized near
   I1/I2, half copies of both, and a cascoded subtracting mirror (drift of d1 - d2 now
   13 mV with a ~2x smaller effect per mV at the larger V_R).
3. Wide single fingers: a PMOS of w=24u ng=1 gave 3.3 uA where w=12u gave 2.4 uA, so a
   2:1 mirror was 1.4:1. Fix: fingers of 6u or less, ratios in whole fingers.
4. V_R moved 2.3% with avdd when it was centred on the sensed CM (both the PMOS top and
   NMOS bottom currents set it). Fix: sense at the top end; V_R depends on the NMOS sink
   alone, whose drain does not follow avdd.
5. V_R drifted 2.5% over temperature: a w=2u copy of a w=4u diode (narrow-width
   effect). Fix: the diode is two units of the copy (m=2).
6. Step moved ~1.2% per 100 mV of fold voltage: the long sinks' output conductance
   (6.7%/V even at l=20u to 40u in this kit). Fix: cascoded sinks, gate from a stacked
   reference diode so every bottom device sees the reference's Vds.
7. Cascode headroom: with l=2u cascode units, the copy cascode of the subtracting mirror
   sat 34 mV above Vdsat at ff, 70 C. Fix: cascode units l=6u (55 mV).
8. DNL 0.85 LSB in the mismatch run: bits written as m-copies share one draw of width and
   threshold, so the 32-unit bit wandered +-0.4 LSB. Fix: each bit is 2^k separate unit
   instances, as in the drawn array (DNL max 0.29 LSB).
9. False operating point accepted silently (see "Connecting it"). Fix in the bench:
   gmin stepping first, node-range check on every point.
10. Bench check that never failed: `if $curplot eq $before` compares vectors in ngspice
   and was always false. Fix: `strcmp`.

## Noise, span and output common mode after the first circuit's review

15. Noise 169.3 uVrms at ss_hot, OTA share 119.1 uV (per-device `.noise` of the buffer at
    ss_hot, code 63, schematic, a plain ngspice run of the noise deck with
    ngspice's integrated per-device vectors): network 116.8, PMOS fixed sources 62.5,
    steered share 60.7, pair 58.7, NMOS loads 50.5, stage 2 21.4, trim path 20.6, the
    DAC's 300 kohm sense resistors 19.2, bias 9.2. Thermal noise dominates (the flicker
    parts are 14 to 25 uV a group), so the fix is gm1 against the sources' gm, not area.
    Fix: tail 40 uA (pair 96u/0.6u, the same density), fixed share 30 uA, steered 28 uA,
    loads 35 uA; the DAC's replica gate level rebuilt from the pair's tail by a diode of
    the input devices' density fed by a 5 uA PMOS unit (its current returns through the
    tail, a common-mode path), so no resistor sits on xp and xn; N = 8 and K = 40 keep the
    step; stage 2 sinks 115 uA and Cc 2.8 pF keep the slew currents and w_u.
    After (same run, same corner and code): total 154.0, network 116.9, fixed sources
    50.3, steered 49.7, pair 49.7, loads 40.4, stage 2 20.9, trim path 18.5, bias 8.4;
    OTA share 98.3 uV. Noise at the five corners 118.4 to 154.6 uVrms; supply 432.3 uA at
    tt (CI run of fb496f1, schematic).
16. Span at the crossings (whole buffer, DC points at codes 0 and 63, a copy of the noise
    deck's netlist with the passives' corner changed, outside CI): 13.8 mV with ss MOS and
    bcs passives at -10 C, against 16 mV. Two causes: V_R is iref x rppd (-18% with bcs
    rppd), and the DAC's PMOS switches, sized for the old currents, starved with the fold
    at 0.69 V (bit 5's cascode node at 85 mV, its half carrying 1.0 uA of 1.26). Fix:
    switch widths follow each bit's current (0.5u to 4u, l 0.5u; sign switches 8u) and
    V_R 50 mV (46 kohm), so the nominal span carries the resistor corner. After: 16.5 mV
    (ss MOS, bcs, -10 C), 17.8 (ss, bcs, 70 C), 21.9 (ff, wcs, -10 C), 23.7 (ff, wcs,
    70 C), 19.4 (ff, 70 C, 1.08 V); the five corners 19.0 to 20.7 mV (span bench). The
    largest step is 376 uV at the buffer input (ff MOS, wcs, 70 C).
17. Start-up at ff_cold read 40 at code 127 after the span grew: the output common mode
    sat 10 mV above vocm and ln settled at 620.1 mV, just outside 0.6 V +- 20 mV. Cause:
    the steered share (27u) supplied less than the fold needed at the CMFB's balance.
    Fix: 28u (27.5u moved the CM only 1.3 mV, 29.5u took it 10 mV low). Output CM now
    598 to 603 mV (step bench, five corners) and start-up is met at every corner.
18. Trim DAC block bench, after the new interface (benches/blocks/trimdac_tb.sp, tt,
    plain ngspice with the kit's start-up file): step 121.5 uV at the OTA input at 27 C,
    1.2 V, spread over V and T within the +-5% budget, DAC current 19.1 uA with ibtr,
    integrated noise at full code 14.1 to 17.0 uV over -10 to 70 C; PASS. That run had
    V_R at 41 mV and the old switches; it was not repeated after note 16.

## Layout of the core

layout/abat_core.tcl draws abat_core with the kit's Magic generators: the 63 DAC sink
units in two columns either side of a substrate tie (another tie runs beside the left
column, so that every part of its fingers lies within LU.b's 20 um), each column's cells
(the q mirror, the 32 rows of sink units, the reference units) with a dummy at the
array's pitch at either end, a and b halves alternating row by row, the right column the
left's order upside down, so that every half of bits 2 to 5 has its centroid on the
array's centre and bits 0 and 1 sit in the two rows either side of it (bit 1's halves
facing each other across the tie below the centre, bit 0 and a dummy above); the rppd
resistors folded beside the array (xrv in four 44.15 um bars to its left, xrf in eight
60.875 um bars to its right, a tie column between), then the NMOS rows: the input pair as
a cross-coupled quad (ABBA / BAAB in two-finger units) with the level diode at its centre
and the gm replica among the end dummies, beside it the interdigitated NMOS loads, and
the tail units split about the tail resistor. Every PMOS sits in one n-well in four rows,
the trim switches of each bit beside its pin inverter. Metal4 trunks are placed where
their bands need the fewest track slots, except fa, fb, tail, xp and xn, which take the
shortest tracks. The eleven side-switch nets (n0 to n5a, n1b to n5b) leave the array on
metal5 jogs to trunks above their switches. The kit's rules LU.b and the wide-metal
spacings M1.f to M5.f are checked on every part and every pair by the project's
layout/rules.py (`make rules`), besides signoff's DRC, whose run of the kit's deck checks
them in a narrower form (Checks on the kit).

| Version | Size | Area | Wiring | fa | fb | tail | xp | xn |
|---|---|---|---|---|---|---|---|---|
| first cut | 79.6 x 248 um | 19,885 um2 | 2229 fF | 110.5 fF | 112.4 fF | 72.0 fF | 27.4 fF | 28.8 fF |
| compacted | 96.7 x 165.9 um | 16,049 um2 | 1824 fF | 100.4 fF | 101.9 fF | 67.8 fF | 27.0 fF | 27.1 fF |
| array as drawn now | 99.7 x 159.7 um | 15,930 um2 | 1848 fF | 100.5 fF | 101.9 fF | 67.9 fF | 27.0 fF | 27.1 fF |

Areas are signoff's abat_core.area_um2, wiring its abat_core.wiring_fF, and a net's
figure the sum of the extracted capacitances that touch it. The sink array with its
resistors takes 96 x 72 um of the 0.01 mm2 budget, so the budget needs a denser array,
not only tighter rows. A track pitch of 0.55 um passed DRC and saved 2.6 um of height,
but put 8% more on fa and fb, so the pitch stays 0.6 um. Failures met while drawing
(cause, fix):

19. Tracks of one stack crossed the sink array's metal3 channel trunks when stacks sat side
    by side. Fix: every block stacked in one column.
20. Tcl's integer division drew rppd segments 24 um instead of 24.35 um and 5 um fingers
    instead of 5.4 um. Fix: `double()` in every division.
21. LVS dropped a dummy only with drain, gate and source on one net. Fix: dummy gates on
    their contact's net; the array's dummies are cells of their own with the gate on avss.
22. Two avss stacks joined only through the substrate. Fix: stacks on one rail share a
    stripe.
23. Vias at wire ends broke the end-cap enclosure rules. Fix: metal 0.05 um past the via.
24. With the resistors beside the array, its b-side cascode column lay 30 um from the
    nearest tie (LU.b). Fix: a tie column at the array's right edge.
25. The eleven side-switch nets ran from the array's channel edges to the switches in one
    band, ten slots deep. Fix: each jogs on metal5 over the array to a trunk of its own.
26. A 0.3 x 0.3 um metal4 pad under a jog's vias broke M4.d (0.144 um2). Fix: 0.3 x 0.5 um.
27. Trunks placed for the fewest slots pulled the tail's trunk 20 um across the loads
    (tail from 72 to 89 fF). Fix: fa, fb, tail, xp and xn take the shortest tracks, and
    the tail resistor sits between the tail units.

The array was redrawn after the review of the drawn core (D2): before it, bits 0 and 1 sat
at the column ends, each column held one half of every bit, and the dummies were cells a
free pitch away. With the new plan the array is 3 um wider (13 and 12 trunks in the sink
channels) and 6 um lower; its extra 24 fF of wiring is on the sink drains c2a to c5b,
which cross the array on metal4. Bit 3's halves sit 0.5 rows off the centre within each
column and bit 2's 7.5 rows, each cancelled by the other column; bit 1's centroid is on the
vertical axis, 0.47 um below the centre, and each of its one-unit halves 11.2 um off in x
(a diagonal placing would centre it but break the a/b alternation in one row). Failures met
while drawing (cause, fix):

43. A dummy with its own avss gate cannot sit at the array's 0.94 um pitch: the poly end
    caps overlap. Fix: dummies share their cell's gate, both contacts tied on metal1 to a
    gate strip, so LVS drops them as shorted.
44. The avss strap over the sinks' sources would have shorted the dummies' contacts. Fix:
    the sink sources reach the central tie on metal1, the tie side drawn without via1.
45. Via pads left unwired on the dummies and the tie side gave 153 M2.d errors. Fix: no
    via1 on the tie side, the dummies' channel-side pads 0.48 x 0.44 um.
46. `gencell` names a cell by its parameter values only, so `viasrc 0` and `viadrn 0`
    gave one name and the right column silently took the left column's cell. Fix: both
    via parameters always given.
47. The wider left channel put the nref and qm trunks on fb's place: fb rose from 101.9
    to 113.0 fF. Fix: nref and qm follow the first 7 (left) or 3 (right) trunks.
48. The first bit sequence left each half of bits 2 to 4 in one half of each column (8.5
    rows off in each). Fix: the sequence 5 5 4 4 5 5 2 3 3 5 5 4 4 5 5 outward from the
    centre.

Checked on the redrawn core (`signoff run signoff/abat_core.toml --only drc,lvs,pex`,
2026-12-25): zero DRC errors in the kit's deck (LU.b among them, in the deck's per-shape
form: Checks on the kit), 148 devices and 20 ports matched, C-only extraction; the
planted sign-wire fault still applies and is caught by LVS.

## The drawn core in the buffer

The core's configuration and the buffer's list abat_core with its layout (the GDS that
`make layout` builds), so every row simulates the extracted core (C only, 2,229 fF of
wiring and junction capacitance in all; 110 fF on each fold node against the 10 fF that
the cells had estimated). The cells' estimated wire loads on the core went with it.
Figures of `signoff run signoff/abat.toml --only spec` (2026-12-24, extracted core of the
first-cut layout, the other leaves schematic): settling 111.6 ns at ss_hot (123.0 on the schematic with the
estimated loads), DC gain 70.9 dB, pm_dm 68.6 deg at ff_cold (72.3), pm_cm 63.5 deg,
noise 154.6 uVrms, supply 432.3 uA, start-up 11.2 us, trimmed offset 155.4 uV, drift
294.3 uV, pre-trim sigma 2.06 mV over 30 samples (1.47 mV on the schematic). The extracted
netlist gives every finger its own mismatch draw, so the 30 samples are new draws; a
30-sample sigma has about 13% of standard error, and the model's spread (with its
100-sample check) is where this is settled. The CI run of 60a78fa (compacted core,
MOS-referred bias) read 1.54 mV. Trim span 19.14 mV at ss_cold with the
first cut's extracted core and 19.11 mV with the compacted one (`signoff run
signoff/abat_core.toml`).

28. The planted Cc slip (Cc tenfold small, caught by pm_dm) made every stab run of the
    fault hang on its pseudo-transient operating point: the loop oscillates, and with the
    extracted core the runs had not finished after 17 minutes (646 s in all on the
    schematic). Fix: the planted slip is the other decimal slip, Cc tenfold large
    (l = 432u), which the step bench's settling row catches at once (976.6 ns at tt
    against 250 ns, a 38 s run); the tenfold-small slip stays a known case that pm_dm
    fails (2 to 7 deg, note 9) but is not planted in CI.
29. The layout fault (tests/faults/layout_sign_crossed.patch: the sign switches' fold wires
    crossed in the script's device table) is caught by LVS in signoff's copy after `make
    layout` rebuilds the GDS there ("nets wired differently ... fa, fb").

## Crossings

Every bench of the buffer but the trim search and the rejections (whose rows take
mismatch samples at tt) ran once at each crossing of the architecture's "Crossings":
`signoff sim benches/crossings.toml BENCH --corner C`, on 2026-12-25 at commit b3b74b7
(the redrawn core, extracted, with ibtr at 2.4 uA), the other blocks as schematics,
outside CI. ss_cold is the slow, cold corner at 1.08 V; ff_hot_1v08 is ff, 70 C, 1.08 V;
the ss_bcs corners put ss MOS against bcs resistors and capacitors at 1.08 V, the ff_wcs
ones ff MOS against wcs at 1.32 V and at 1.08 V. Each block's shortest bench is among
them: ac and stab (stage 1, stage 2, CMFB), step (the network, CMFB, the fold's low
point), supply and start-up (bias), span (trim DAC), thd (the whole signal path).

| figure | ss_cold | ff_hot_1v08 | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot | ff_wcs_cold_1v08 | ff_wcs_hot_1v08 |
|---|---|---|---|---|---|---|---|---|
| DC gain (dB) | 73.6 | 68.9 | 72.5 | 70.0 | 76.4 | 71.8 | 73.8 | 70.0 |
| pm_dm (deg) | 73.4 | 69.3 | 68.2 | 69.2 | 74.0 | 74.2 | 73.4 | 73.9 |
| pm_cm (deg) | 74.7 | 62.2 | 67.0 | 64.7 | 74.2 | 70.6 | 74.3 | 70.6 |
| settling (ns) | 99.8 | 98.7 | 92.5 | 99.7 | 95.6 | 109.7 | 94.9 | 110.3 |
| static gain error (%) | -0.044 | -0.075 | -0.049 | -0.067 | -0.031 | -0.052 | -0.043 | -0.066 |
| output CM (mV) | 603.4 | 598.7 | 602.3 | 598.5 | 606.1 | 603.5 | 603.3 | 600.1 |
| lowest fold node (V) | 0.637 | 0.783 | 0.633 | 0.687 | 0.963 | 1.025 | 0.723 | 0.785 |
| noise (uVrms) | 128.8 | 144.2 | 119.9 | 144.6 | 127.6 | 154.2 | 127.7 | 154.4 |
| supply (uA) | 423.1 | 437.5 | 419.0 | 420.9 | 450.0 | 448.7 | 442.0 | 441.8 |
| start-up (us) | 11.50 | 10.61 | 10.90 | 10.78 | 10.39 | 10.41 | 11.20 | 11.20 |
| late inputs (us) | 2.67 | 1.17 | 2.37 | 2.08 | 1.78 | 1.25 | 1.97 | 1.36 |
| distortion (dB) | -94.2 | -92.0 | -95.1 | -91.2 | -104.0 | -101.1 | -94.9 | -91.0 |
| trim span (mV) | 21.1 | 21.9 | 18.5 | 20.1 | 24.0 | 26.3 | 22.9 | 25.1 |
| function (uV) | 0.3 | 0.5 | 0.2 | 0.6 | 0.5 | 0.3 | 0.3 | 0.2 |

Every row is met at every crossing, and no block stopped working. The cold fast-passive
crossing, where the span is thinnest (18.5 mV), is a project corner of the core's
configuration, where the span row over mismatch holds it on each of 30 samples (note 42).
The largest step is 417.6 uV at the buffer input (ff_wcs_hot), so half a step plus the
DNL stays under 0.3 mV. Against the pass of 2026-12-24 (ad72ca2, ibtr at 2 uA, the
earlier array) the span rose by 1.9 to 2.5 mV and the output CM by 2.1 to 2.8 mV (the
DAC's larger constant draw), start-up by 0.3 to 0.6 us and the late-input start-up by up
to 0.19 us; the gain, the margins, settling and noise moved by at most 0.1 dB, 0.2 deg,
0.9 ns and 0.6 uV. The supply row is the
specification's at 1.2 V and tt; at the crossings its figure only shows that no bias
branch runs away (419 to 450 uA). The trim search (offset after trim, drift) was not run
at the crossings.

The power-down mode's benches ran once at the same crossings on 2026-12-25, on the
circuit of 1c94ba9 (a working tree that differed from it only in comments of the cells;
`signoff sim benches/crossings.toml powerdown|wake --corner ...`, extracted core), with
ss_cold from the five-corner `make signoff` of 1c94ba9:

| figure | ss_cold | ff_hot_1v08 | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot | ff_wcs_cold_1v08 | ff_wcs_hot_1v08 |
|---|---|---|---|---|---|---|---|---|
| powered down (uA) | 0.003 | 0.311 | 0.003 | 0.039 | 0.014 | 0.317 | 0.013 | 0.309 |
| active before pd (uA) | 423.0 | 437.0 | 418.9 | 420.8 | 449.9 | 448.2 | 442.0 | 441.3 |
| wake-up, code 0 (us) | 1.29 | 1.11 | 0.63 | 1.18 | 0.65 | 1.31 | 1.32 | 1.58 |
| wake-up, code 127 (us) | 7.91 | 7.00 | 6.63 | 6.94 | 8.19 | 8.46 | 8.10 | 8.37 |

The power-down current and the code-0 wake-up are met at every crossing; the code-127
wake-up misses everywhere, longest with the high-resistance passives (the trim DAC's
filter is rppd; see "Power-down mode").

## Headroom with MOS-referred shifts

### Attempts on the cells before note 15

Three attempts were made on the bias of the first circuit (stage 1 at 30 uA of tail), each
run at the five corners and the crossings with a plain ngspice copy of the margins deck.
The vpc gap came from the stage-2 replica as a diode with a long, wide PMOS (72u/0.5u at
about 1/30 of the cascode's density, body on source) hanging from it, and vnc from a
self-cascode (a copy of the NMOS cascode at its density over a 0.5u/1.9u triode device).
With them each wcs/bcs pair of columns read within 5 mV, so the resistor corner no longer
moved any margin.

1. Shifts only, cascodes at their sizes: PMOS cascodes 29 mV and sources 15 mV at ff, 70 C;
   NMOS cascodes 21 mV at ss, 70 C and loads 29 mV; xmbnc -25 mV.
2. Stage-1 cascodes widened to 96u and 40u with their copies: PMOS 27 and 32 mV at ff,
   70 C, NMOS cascodes 40 mV and loads 36 mV; the CMFB diodes fell to 12 to 14 mV because
   their cascode copy kept the old density.
3. As 2 with the CMFB copy at the new density (64u) and the gap device 72u: PMOS sources 29
   and cascodes 30 mV at ff, 70 C, NMOS cascodes 40 mV at ss, 70 C, loads 36 to 39 mV at
   -10 C, xmbnc -18 mV at ff, 70 C; every row met at the corners run.

What remains is stage 2's room: at ff, 70 C the PMOS side has about 59 mV in all against the
100 mV that two devices at 50 mV need, and at ss, 70 C the NMOS side about 81 mV. No cascode
on the vbn diode can hold 50 mV at ff, 70 C (the load unit's Vgs - vdss is 157 mV there).
Closing the rule needs stage 2's Vsg2 or the stage-1 sources and loads to change, and the
sources sized for noise in note 15 have a higher vdss, which takes more of that room.

### On the present cells (in abat_bias)

The same scheme, with every replica at the density of the device it copies in the
present cells: vpc from a diode-connected stage-2 replica (3u/0.3u at 11.6 uA, stage 2's
density) with a 66u/0.5u PMOS at about 1/60 of the cascode's density hanging from it,
body on its own source; vnc from a self-cascode, a 1.7u/0.5u copy of the stage-1 NMOS
cascode over a 0.5u/3u device in triode. The two shift resistors (40 and 42 kohm) went.
Each attempt was checked with a plain ngspice copy of the margins deck (the same points,
matching `make margins` to the mV), the last with `make margins`; the lowest margin of each
group over the five corners and the seven crossings (schematic, 2026-12-24):

| group | before | after |
|---|---|---|
| stage-1 PMOS cascodes | 27 (ff_hot) | 51 (ff_cold) |
| stage-1 PMOS sources | -20 (ff_wcs_hot) | -5 (ff_hot) |
| stage-1 NMOS cascodes | 8 (ss_hot) | -12 (ss_hot) |
| stage-1 NMOS loads | 12 (ss_bcs_hot) | 52 (ss_cold) |
| CMFB diodes | -3 (ff_wcs_hot) | 7 (ff_hot_1v08) |
| vbn generator's cascode and unit | -78 (ff_wcs_hot) | -54 (ff_hot) |

With the shifts referred to MOS devices each crossing column reads within 1 mV of its
corner for every group that the bias sets (the trim DAC's sinks still follow V_R, which is
ibtr x rppd on purpose, note 16).

4. Straight port (gap device 72u, triode 0.5u/1.9u, replica 2.6u): wcs and bcs columns
   within 1 mV, but the NMOS loads at -5 to 11 mV, because the triode was sized for the
   earlier loads and the present loads' vdss is 0.21 to 0.27 V; PMOS cascodes 43 mV at
   ff_cold, sources 4 mV at ff, 70 C.
5. Gap device 108u, triode 0.5u/3u: cascodes and loads at least 52 mV, sources -9 mV at ff,
   70 C, NMOS cascodes -12 mV at ss_hot. The replica at 2.6u carried 11.6 uA, 17% above
   stage 2's density, and put r1 15 to 21 mV under o1.
6. Narrower triode devices (0.3u/1.6u to 1.7u, 0.4u/2.3u) for a lower temperature slope of
   vncd: at ff its Vds fell, the loads' low point moved to ff_wcs_cold_1v08 (42 to 50 mV)
   and ss_hot's cascodes stayed at -8 to -18 mV. Not kept.
7. Kept: replica 3u (r1 within 1 mV of o1), gap device 66u. Every row met at the five
   corners (`signoff sim signoff/abat.toml BENCH` for step, ac, stab, supply, start-up and
   noise, the span from the core's configuration; extracted core): settling 86.2 to
   111.6 ns, pm_dm 68.6 to 73.8 deg, pm_cm 61.8 to 74.5 deg, output CM 597.5 to 603.0 mV,
   supply 433.3 uA at tt.

What is left is the room that stage 2 leaves. At ff, 70 C, Vsg2 less the cascode's and the
source's vdss is about 48 mV, against the 100 mV that two devices at 50 mV need; at ss_hot,
avdd - Vsg2 leaves about 57 mV over the NMOS load's and cascode's vdss. The gap
Vsg(cascode) - Vsg(gap device) rises about 0.35 mV/K, as the cascode's vdss does, while the
sources' bound falls with temperature, so no gap device suits ff, 70 C. Closing the rule
needs stage 2's Vsg2 or the stage-1 sources and loads to change.

## The model and its agreement with the transistors

model/bench.py (the command bench `model`) finds every stage-1 and trim-DAC device of the
extracted core by its nets, moves each one's threshold by +-1 mV through PSP's delvto on
all its fingers (stage 1 and the DAC's sink and cascode units; the DAC's other devices are
mapped but not moved), measures the trim codes, the loop (ac), the noise and the slew
rate, and writes model_parameters.json for model/abat_model.py. At tt (`signoff sim
signoff/abat.toml model --corner tt`, 2026-12-24, extracted core, 103 analyses in 735 s):
S of the input devices -1.994 and +1.994, fixed PMOS sources +-0.979, steered sources
+-0.842, NMOS loads +-1.067, cascodes 0.03 to 0.10; trim step 319.0 uV a code each sign;
A0 73.8 dB, GBW 26.0 MHz, p2 98.7 MHz, slew 12.6 V/us.

30. Agreement, attempt 1: the ten fixed vectors of tests/cases/shifts.csv agree within
    167 uV, but the two sign-aligned vectors (+-3 mV times the sign of each S_i, 30 mV of
    offset) miss by -423 and -602 uV: agree_uv = 602 uV against 300. The two gaps share
    an even-order part of about -510 uV, which a linear sum cannot hold. A likely cause:
    at code 0 the DAC's unused current enters one fold, so the two sides are not mirror
    images and an even-order response to the first stage's own imbalance survives in the
    differential output. Not mended yet: a second-order term measured by its own runs
    (an input-device shift of both signs) is the next attempt.
    The same bench at ss_hot and ff_cold read 501.9 and 704.9 uV, the gaps changing sign
    between corners.
31. Perturbing all 93 devices of the core took 219 analyses and 1776 s at ss_hot (each
    pseudo-transient op about 7 s on the extracted core), and tt ran into signoff's
    30-minute limit. Fix: only stage 1 and the DAC's unit sinks and cascodes are moved
    (103 analyses, 11 to 13 minutes a corner); the other 58 DAC devices read |S| under
    5e-6 V/V at code 0 in that full run, and are still mapped and width-checked.
32. One ngspice `print` of about 40 `@n...[delvto]` names garbled a name ("no such
    device"). Fix: the bench reads back six names at a time.
33. Agreement, attempt 2 (cause found, mended). The cause of note 30 was not the DAC's
    current: the gaps of the CI run of 225829f, at all five corners, follow one product,
    the tail's shift times the sum of S dVth over the devices behind the pair (regression
    on the twelve vectors' logged gaps, read here, not tuned into the model: 7.9 to 11.1
    uV/mV^2, residuals up to 115 uV). The tail sets the pair's current and so its gm, and
    every device behind the pair (the fold's sources, the cascodes, the loads, the DAC)
    reaches the input through that gm; the input pair's own shift is a gate voltage and
    does not. The tail's linear S is near zero (-4e-6 at tt), so the sign-aligned vectors
    took its sign from the solver's noise: at ss_hot it came out positive and both gaps
    changed sign. Fix: model/abat_model.py scales the behind sum and the trim's steps by
    (1 + kappa dVth_tail); the bench measures kappa by its own four runs, the S of the
    largest behind device (the NMOS load) with the tail at -3 and +3 mV. At tt (`signoff
    sim signoff/abat.toml model --corner tt`, extracted core, 107 analyses in 942 s):
    kappa +10.79 /V, the twelve gaps within 163 uV (aligned +163, -16 uV; fixed within
    51 uV): agree_uv 163 uV against 300. At the eight points of the supply and
    temperature box at tt (`make box`, 2026-12-24, extracted core, 8 corners in 21 minutes
    on 8 workers) agree_uv is 137 to 191 uV, the largest at 1.32 V, -10 C, kappa 9.2 to
    12.4 /V, falling with temperature. At the five process corners (`signoff run
    signoff/abat.toml --release` of 246536e, 2026-12-24, extracted core): 163, 184, 138,
    188 and 138 uV at tt, ss_cold, ss_hot, ff_cold and ff_hot, kappa 9.17 to 12.51 /V, the
    tt bench 1229 s with the other corners beside it. The row is met at every corner and
    has left signoff/pending.
34. CI's run time. A CI run on another machine, of the commits before the tail term,
    took 1829 s, over the 30 minutes that the project holds CI to, and on this machine on 2026-12-24 the release run of
    246536e spent 2487 s in the buffer's rows: signoff starts the benches in the order of
    the locked rows, so the model bench, the last row and the longest run (107 operating
    points, 19 to 21 minutes a corner under a full load), began only after the 30 trim
    samples, at 19 minutes. Fixes, none of which moves a figure of the design: (1) the
    model bench takes the -1 mV run only where |S| is at least 0.2 V/V (the pair, the fold's
    PMOS sources, the loads), and +1 mV alone elsewhere: 80 operating points at tt, agree_uv
    162.58 uV against 163.05 with central differences everywhere (`signoff sim
    signoff/abat.toml model --corner tt`, extracted core, 1144 s beside another 9 runs);
    (2) the trim bench's search starts from the check's own repeat at code 0 and the drift
    compares against the search's point at the kept code, in place of simulating each again:
    19 or 20 operating points a sample in place of 21 or 22, and the same four figures on
    samples 1000001 and 1000002 (`signoff sim signoff/abat.toml trim --samples 2 --seed
    100`, against `make spread100`); (3) `make signoff` runs the two configurations side by
    side, so the core's run fills the cores that the buffer's last benches leave idle.
    Result: the CI run of 2792d9a (clean clone, empty HOME) took 2428 s, still over 30
    minutes on this machine: 2299 s in the buffer's rows, the model benches starting at
    17.5 minutes and taking 935 to 1084 s (80 operating points, 12 to 13.5 s each with
    five runs side by side, against about 9 s with two; the CI run of 225829f, on the
    same work less the tail's four runs, had 6.4 to 7.6 s). The rows' work is about
    240 core-minutes at this machine's loaded speed, 30 minutes on 8 cores even packed
    without a gap, so no ordering reaches the limit here: what would is a cheaper
    operating point. Tried and dropped: a pseudo-transient of 10 us in place of 20 us
    leaves the output common mode 40 uV short of its settled value (20 and 40 us agree
    within 34 nV), a step of 100 ns in place of 50 ns saves about 15%, and a 2 us supply
    ramp fails the pseudo-transient op ("timestep too small"). Newton's op seeded with
    .nodeset lines of all 158 nets from the base op (tt, extracted core, ngspice -b,
    `optran 1 1 1 ...`), tried once: the base point in about 0.2 s against 8 s, within
    7 pV of the pseudo-transient's; one load device at +1 mV converged too, 93 nV off the
    pseudo-transient's 123.49 uV; code 127 with the same seeds failed (singular matrix,
    gmin and source stepping failed, and the pseudo-transient after them "timestep too
    small"). Without seeds Newton fails at tt's base point as well (note 8). So a seeded
    Newton op serves only points near its seeds, and would need seeds per code and per
    supply and temperature point and a clean fallback: not taken into the benches.

## Seeded operating points

The benches that take many operating points of one circuit (the trim tester, the model
bench and the span bench) hold it in tester/ngspice.py's Circuit. The first point is
ngspice's pseudo-transient op on the deck read with the point's .param values appended.
Every later point is Newton alone (`optran 1 0 0 0 0 0`), started from .nodeset lines of a
solved point that leave out the nodes that voltage sources drive and the trim inverters'
outputs. Where a point changes only parameters that the deck's sources follow (the trim
bits, vid, vdd), its temperature or a delvto, the circuit already read with seeds takes it
with its sources altered; otherwise the deck is read again with the seeds of the nearest
solved point. A seeded point is kept only when Newton converged, every node lies within
avss - 0.1 V and avdd + 0.1 V and the outputs' CM within 20 mV of vocm; otherwise it is
taken again by the pseudo-transient. Each bench prints op_points and op_fallbacks.

35. Seeded Newton failed at once ("DC solution failed" with every node at its seed) after
    `reset`, and after a `source` that followed an optran command, though the same seeds
    converged in a deck read afresh. Cause: an optran given before a circuit is read does
    not reach it (note 12 is the same at reset). Fix: no alterparam and no reset; each
    reading of the deck gets its own optran line, and Newton's ops after the first in the
    same reading converge from its seeds (0.12 to 0.2 s each at tt).
36. A fresh reading per point with `.param` lines appended would take a misspelt name as a
    new parameter without a word. Fix: the circuit checks every name against the deck's
    .param lines and fails on an unknown one (tests/test_ngspice.py).
37. Newton at the project's reltol of 1e-4 and ngspice's vntol of 1 uV stopped up to 0.6 uV
    from the pseudo-transient's outputs (the model bench at ss_cold: agree_uv 178.96 uV
    against 184.13 uV). Fix: Newton's points at reltol 1e-7 and vntol 1e-10. The
    pseudo-transient's own points did not move with a tighter reltol (1e-6 gave the same
    outputs to 1 nV), so it is Newton that was short.
38. The first trim runs with seeding were voided by signoff: the bench quoted ngspice's
    "Error: ... could not be simulated" in its output when a seed did not converge, and
    signoff reads a command's output for ngspice's error words. Fix: the bench says only
    "Newton gave no solution"; ngspice's own words stay in the bench's ngspice log.
39. A reading of the deck costs 1.3 to 2 CPU-s (the extracted core's instances and their
    mismatch draws), ten times a seeded Newton op. Fix: the in-place points above, so
    that a trim sample reads the deck four or five times, the model bench eight times a
    corner and the span bench twice a run (the ngspice logs of the CI run of abd1058).
40. Newton from 1.2 V, 27 C to 1.08 V, -10 C failed at tt and ss_cold (one fallback a
    trim sample). Fix: the drift box is walked round so that each point is one step of
    supply or temperature from a solved neighbour; the 1.08 V, -10 C point still falls
    back on some samples.

The seeded points against the pseudo-transient, on the extracted core (`signoff sim
signoff/abat.toml trim --samples 2` and `... model`, 2026-12-25, the same netlist and
seeds as the CI run of e6c8a51, whose figures are the pseudo-transient's):

| bench, corner | figure | pseudo-transient | seeded |
|---|---|---|---|
| trim, tt, sample 1 | pre_uv, post_uv, drift_uv, code | -1260.064, 0.050, 91.571, 4 | -1260.064, 0.052, 91.572, 4 |
| trim, tt, sample 2 | pre_uv, post_uv, drift_uv, code | 1443.663, 139.395, 128.124, 69 | 1443.663, 139.397, 128.125, 69 |
| trim, ss_cold, sample 1 | pre_uv, post_uv, drift_uv, code | -1264.042, 31.750, 96.597, 4 | -1264.043, 31.754, 96.598, 4 |
| trim, ss_cold, sample 2 | pre_uv, post_uv, drift_uv, code | 1438.689, 142.183, 116.617, 68 | 1438.689, 142.179, 116.619, 68 |
| model, tt | agree_uv, step, kappa | 162.578, 318.997, 10.787 | 162.235, 318.997, 10.781 |
| model, ss_cold | agree_uv, step, kappa | 184.133, 303.888, 11.913 | 183.680, 303.889, 11.905 |

The trim figures agree within 0.006 uV. The transistors' side of every agreement vector
agrees within 0.01 uV; agree_uv moves by up to 0.45 uV, through kappa, which divides a
difference of four 1 mV runs by 6 mV, so the 4 to 20 nV by which the pseudo-transient's
points stand off Newton's (its 20 us leave a slow tail, note 34) reach it magnified. Both
are inside 1 uV. The trim bench took 12 to 18 s a sample (1 or 2 fallbacks) against 116 s
in the CI run of e6c8a51, and the model bench 77 to 80 CPU-s a corner against about 620.

41. The function bench's 0.5 ns step limit cost 197 CPU-s at tt and ss_hot together; at
    2 ns it took 63 CPU-s and gave the same err_uv (0.3 and 0.1 uV), gain miss and CM
    miss within 0.5 uV (`signoff sim signoff/abat.toml function`, extracted core). Kept at
    2 ns. The step bench was tried at 2 ns too and its settling time moved by 2.6 ns at tt
    (96.4 to 99.0 ns): its 0.5 ns stays.

## The span on every die

The span is iref x rppd over gm-tracking, and the replica pair's own threshold mismatch
(two 12u/0.6u devices, about 2 mV sigma between them against V_R) spreads every step. At
the cold fast-passive crossing the nominal span was 16.6 mV, 0.6 mV over the limit, so no
smaller spread alone would have held 30 dies.

42. Attempt 1, kept: ibtr from 2 to 2.4 uA in abat_bias (xmtr1 4.8u, xmtr2 3.84u at the
    cascode's density), V_R 50 to 60 mV. The span grew by 11 to 12%, not 20%, because the
    replica pair runs further into its tanh; the relative replica spread falls as V_R
    grows. Span bench, extracted core (`signoff sim signoff/abat_core.toml span`,
    2026-12-25): 22.33 mV at tt, 21.06 at ss_cold, 18.55 at ss_bcs_cold, 23.02 at ff_hot.
    Over 30 fixed-seed samples: 20.05 to 22.20 mV at ss_cold (sigma 0.53), 17.54 to 19.83
    mV at ss_bcs_cold (sigma 0.55): every die holds 16 mV, the thinnest with 1.5 mV (2.8
    sigma) to spare. The larger DAC draw moved the output CM by about 2.5 mV (the span's
    CM miss 3.1 mV at tt against 0.5). The project row trim_span_mismatch (span bench,
    30 samples at ss_cold and ss_bcs_cold) holds it in CI. The cost is in the step's
    tracking: over the supply and temperature box at tt the mean step moves -7.1 to
    +6.8% from tt's (records of 2026-12-25, model), against -6.5 to +6.2% with V_R at
    50 mV, both outside the architecture's +-5% budget (already before this change); the
    drift row holds with 309 uV worst on 30 samples (CI run of b3b74b7) and 370 uV on 100
    (`make spread100`). The largest step, 417.6 uV at ff_wcs_hot, keeps half a step plus
    the nominal DNL under 0.3 mV. The DAC's sinks, carrying 20% more, lost 7 to 8 mV of
    headroom: 44 mV at ff_hot and 35 mV at ff_wcs_hot (`make margins`, 2026-12-25,
    schematic), in signoff/pending with the other groups under 50 mV; every row holds.

## DAC linearity with unit mismatch

The records' DNL and INL were sums of nominal bit steps. The model now draws each bit
half's threshold shift (sigma 3.9 mV um / sqrt(10 um2 x n) for a half of n 0.5u/20u
units) and moves only its own bit's step of its own sign, by -2 S dVth with S the model
bench's code-0 sensitivity of that half (selecting a bit moves half a from fold a to fold b
for sign 0, half b the other way for sign 1). Bit 0's unit, which dumps to avdd at code 0
so that the bench reads S = 0 for it, takes the other units' gm/I. Checked on the extracted
core at tt (a plain ngspice run of the model bench's deck, +3 mV on every finger of a
half): xdac.xs4a moved sign 0's bit-4 step by +178.7 uV (model +179.9) and sign 1's by
0.07 uV; bit 0's unit moved both signs by 11.16 uV (model 11.24). The records give the
largest |DNL| and |INL| over 1000 fixed-seed draws with their 99th percentile, and state
the gap between the measured code 63 and the sum of its bits, which the model carries as
measured rather than spreading it over the codes.

## Fresh plots

49. The noise deck took inoise_total from whatever plot was current, so an analysis that
    made no plot would have repeated the code before. Fix: a code reads 1e6 unless its
    analysis made a new totals plot and a new 141-point spectrum just before it. Shown on
    a copy of the tt deck whose code-63 analysis names a missing source (plain ngspice
    with the run's start-up file, 2026-12-25): the old deck read 133.71 uVrms at code 63,
    code 0's figure; the new one 1e6. A copy whose code-63 sweep is cut to one point also
    reads 1e6. The span bench is a command now: every point goes through the session's
    check of a new plot of its own kind (tests/test_ngspice.py), and a point without one
    fails the bench, so the row has no figure. Shown once on a copy of abd1058 whose
    fixture holds two voltage sources of 1 and 2 V on one node, so that no op can run:
    `signoff sim signoff/abat_core.toml span --corner tt` read "row trim_span, not
    measured: 1 of 1 runs gave no value" (the bench exited 1 at code 0). A copy with a
    floating node pair in place of the clash still ran: its pseudo-transient points
    converged, all four seeded points fell back to the pseudo-transient, and the span read
    22.33 mV, as the clean deck does.

## The converter's figures

The thd bench drives a 0.8 Vpp differential sine at 100 kHz, settles 2 us and records two
coherent periods at steps of at most 10 ns; its post script resamples them onto 4096
points and takes harmonics 2 to 5 by a rectangular-window FFT (tester/spectrum.py). Its
source's own record through the same path reads -290 dB, and halving the step to 5 and
2.5 ns moved no harmonic by more than -171 dB of the fundamental. The third harmonic
dominates; without mismatch the even ones are below -150 dB. The psrr bench puts 1 V of ac
on avdd (the fixture's pwl keeps its DC level) and then on the input common mode, and
prints each rejection in positive dB; without mismatch both are nulls at low frequency,
floored at 180 dB.

## Power-down mode

pd (after trim0 in abat's and abat_ota's ports; avss active, avdd powered down) turns
every branch off through switches in three leaves, so the drawn core is not redrawn. In
abat_bias an inverter makes npd; NMOS switches sink the iref pin to avss and pull vtn,
vbn and vnc to avss, PMOS switches pull vbp and vpc to avdd. abat_cmfb has its own
inverter and pulls vcmfb to avdd; abat_stage2 has its own and pulls o1a and o1b to avdd.
The switches carry no current once the sources of their line are off, so each is the
smallest long device (0.5u/0.5u; the iref sink 2u/0.5u holds the pin at 8.0 to 11.4 mV
with 10 uA, under 1.2 kohm: plain ngspice ops with pd at avdd at tt, ss_cold, ss_hot and
ff_hot, extracted core, the netlists of the CI run of 83bfe55). The inverters are
0.5u/0.5u and 1u/0.5u, long for low leakage, since pd is a static pin. The benches'
fixture drives pd from a source at avss unless a deck sets pd0 and pd1 (its level before
and after tpd), so every locked row runs with pd at avss, and the start-up bench ramps
avdd with pd at avss.

Two benches, each a project row at the five corners: powerdown (as first built: from the
active point, pd rises at 100 ns; the mean current into avdd over 20 to 21 us after the
edge, inputs at the CM, codes 0 and 127: idd_pd, at most 1 uA; since the mends below it
counts every pin) and wake (+0.4 V differential held at the
input; the active operating point gives each code's settled value, then a transient from
the powered-down point in which pd falls at 1 us and 40.1 us follow; t_wake runs from
pd's falling edge until the differential output at the load capacitors stays within
0.4 mV of its settled value and the output CM within 20 mV of vocm; unsettled by 40 us
reads 40, and every figure reads 40 when the settled code-0 level is not -(input) within
1%, its CM not within 20 mV of vocm, or code 127 less than 8 mV from code 0, as the
function and start-up benches guard theirs). Its post script, benches/wake_post.py, is
tested on synthetic records in tests/test_wake.py.

Where the current goes when powered down (plain ngspice op with pd at avdd, ff_hot,
extracted core, the devices' ids): 318 nA into avdd, of which 135 nA through the vcmfb
pull-up (the CMFB pair, its gates at the floating outputs' 0.9 V, feeds its tail units'
leakage), 2 x 29 nA through the o1 pull-ups (the stage-1 NMOS cascodes' and loads'
leakage), 21 and 23 nA through the vbp and vpc pull-ups and 19 nA through the bias's
stage-2 replica xmr; the stage-2 PMOS leak 6 nA each.

50. The fixture's pd source was first written with its edge at {tpd+1n}. The tester's
    parameter reader evaluates a source's braced items as Python expressions, so every
    seeded point that changes vdd would have stopped on "cannot evaluate". Found by
    reading the fixture's alters (tester/ngspice.py, DeckParameters) before any run. Fix:
    {tpd+1e-9}.
51. abat_cmfb already has a net pdb (the vocm side's diode), so the inverters' output is
    npd in all three cells.
52. The first wake record ended 39.9995 us after pd's edge, which the post script times at
    its half level, 1.0005 us: it refused the record. Fix: 41.1 us simulated.
53. A coarser step limit in the wake transient (200 ns against 50 ns) saved no CPU time
    (34 s a corner either way, signoff sim at tt and ss_hot) and moved t_wake by 0.04 us:
    the 50 ns limit stays.
54. With the pd ports in abat_stage2 and abat_bias, the Cc and ibtr fault patches no
    longer matched their cells line for line; signoff's patch still applied them, with an
    offset and fuzz. Fix: both regenerated, and tests/test_faults.py now holds every
    planted patch to its cell at its stated line with no fuzz.

### The wake-up at full trim code (t_wake, missed until the mends)

The wake row is met at code 0 (0.63 to 1.64 us at the five corners, row t_wake_code0)
and missed at code 127 (6.82 to 8.23 us; make signoff of 1c94ba9, extracted core,
2026-12-25). Every bias line is at its final level within about
1 us of the edge; the last node is the trim DAC's gate line ng, inside the drawn core:
250 kohm of rppd (xrf) in front of the 63 sinks' gates. Its constant is about 1.5 us at
tt: in a plain ngspice run of the wake deck at code 127 the output's error falls by e
every 1.53 to 1.58 us from 3 to 7 us after the edge, and ng's lag behind nref by e every
1.47 to 1.52 us (so the gates hold about 6 pF). The full-code share of the output (21 to
23 mV) must come within 0.4 mV of its settled value: four constants. At code 0 the 63
units split between the folds in common mode, so ng's delay does not reach the
differential output.

1. The switches alone, as above: 6.82 (ff_cold) to 8.23 us (ss_hot) at the five corners,
   6.63 to 8.46 us at the crossings (ff_wcs_hot, where rppd is high). Kept.
2. An ideal kick into ibtr (a current source in a copy of the netlist, plain ngspice, tt,
   not a product circuit): the DAC's reference raised for a set time after the edge, so
   that ng is driven past its level and arrives sooner. Doubling ibtr (+2.4 uA) for
   1.5, 2.0, 2.5, 3.0 and 3.5 us after the edge gave 6.95, 6.51, 5.59, 3.65 and 6.45 us;
   +4.8 uA for 1.5 and 2 us 6.55 and 5.61 us; +7.2 uA for 1 and 2 us 6.85 and 5.03 us.
3. The best setting of attempt 2 (+2.4 uA for 3.0 us) at ss_hot and ff_cold: 3.94 and
   3.47 us, but 6.26 / 5.00 us at 2.5 us and 6.75 / 6.11 us at 3.5 us. Analysis: the kick
   meets 5 us only while its length stays inside a window narrower than 2.5 to 3.5 us
   (+-17%), because ng must end the kick within a few mV of its level, and the window
   moves with ng's own constant, which the resistor corner alone moves by about 20%
   (8.46 us at ff_wcs_hot against 7.08 us at ff_hot in attempt 1). A timer that tracks
   the core's filter that closely over supply and temperature is not a switch and an RC
   outside the core; no kick was built into the product.

The fix belongs in the core, whose cells the power-down mode leaves unchanged: a switch
across xrf for the first microsecond or so after the edge (ng then follows nref through
the reference diode's own impedance, far below 250 kohm), or the filter with less
resistance and more capacitance at the same corner. The row stayed in signoff/pending
with its figure until the fourth attempt, the bypass in the core ("The power-down mends"
below).

## The other four blocks drawn

Each leaf besides the core has a short Magic script of its own in layout/, on the kit's
generators, placed by hand on a fixed plan with its rails, substrate and well ties and
its ports labelled on metal in the top cell. Sizes and extracted wiring are signoff's
(`signoff run signoff/abat_blocks.toml --release` of 8fd1173, 2026-12-25):

| block | drawn | matching | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|
| abat_fb | the four 16 kohm rppd, two 61.6 um segments each | ABCD DCBA in one row (Rin and Rf of both sides on one centroid), a dummy segment at each end | 29.8 x 71.2 | 2,128 | 167 |
| abat_stage2 | PMOS common source, sinks, Cc, Rz, pd's inverter and pull-ups | the common-source devices' fingers BAABBA with end dummies; the 46 sink units ABBA in one row of two mirrored strips with end dummies, both centroids on the axis; the two Cc and Rz mirror images | 167.5 x 52.4 | 8,786 | 243 |
| abat_cmfb | sense, shunt caps, error pair, degeneration, tails, diodes, cascodes, pd's inverter and pull-up | sense resistors ABAB in eight segments a side with end dummies; the pair a cross-coupled quad; tails and diodes AABBBBAA with end dummies | 38.9 x 39.6 | 1,540 | 182 |
| abat_bias | every device, the reference filter, the pd switches | the vtn units in one strip (dummy, xmnr, xmref, xmnbp, dummy); the PMOS units in 5u fingers with end dummies, but xmpbn1 one 10u finger (note 61); the filter in five equal segments | 54.7 x 58.1 | 3,206 | 175 |

With the core's 15,930 um2 the five blocks take 31,590 um2, before the top's routing
and ring (the macro's budget is 0.04 mm2). Stage 2 is the widest: its 48 sink fingers
(3 um gates) in the one row that the architecture asks for make it 167.5 um long, where
two rows would take about 92 x 60 um. The estimated loads inside the four cells went
with their drawing; the 10 fF estimates on the nets between blocks stay in abat_ota and
abat until the top is drawn.

Each block has one short bench on itself (benches/blocks/) in signoff/abat_blocks.toml,
at the five corners (same run):

| row | limit | worst | where |
|---|---|---|---|
| network, each side's \|Rf/Rin - 1\| | at most 0.05% | 0.00011% | ss_hot |
| network, the sides' difference | at most 0.2% | 0.00013% | ss_hot |
| the same over 30 samples at tt (stretch) | at most 0.2% | 0.576% (12 of 30 over) | sample 15 |
| stage 2's gain at its DC point, loaded by Rf and the sense | at least 16 dB | 19.49 dB | ff_hot |
| stage 2's Miller capacitance from o1, output held (two rows, added later, note 68) | 2.24 to 3.36 pF | 3.17 / 2.62 pF | ss_hot / ff_cold |
| the CMFB's transconductance into one fold | at least 42 uS | 106.5 uS | ss_hot |
| the bias lines' unit currents from nominal | at most 10% | 7.79% | ss_hot |

60. The first drawing of abat_bias put the PMOS source units in the 5u fingers of stage
    1's sources, where the schematic had one 10u finger, and xmtr1 in two 2.4u fingers.
    LVS passed (it compares total widths, not fingers), but the extracted block gave other
    currents than the schematic: vbp's line -2.6% and ibtr +1.7% at tt, ibtr +11.6% over
    the 2.59 uA then taken as its nominal at ff_cold on the block bench. Fix: the schematic follows what is drawn
    (xmbp1 and xmpnc1 in two 5u fingers, their cascodes in two 4u), and xmtr1 is one 5u
    finger, half a unit, with xmtr2 at 4u: ibtr 2.70 uA at tt (2.67 before), a ratio of
    one finger to two of the same size.
61. xmpbn1 (the vbn line's PMOS unit) in two 5u fingers put the output CM 8.5 mV higher
    (611.2 against 602.6 mV at tt, step bench, schematic), and the start-up rows read 40 us
    at tt: at code 127 one output then stays above 0.62 V. The CM balance between the
    fixed share, the loads and the CMFB's tail had been set with one 10u finger, which in
    the kit's model gives about 3% less current than two 5u fingers. Kept as one 10u
    finger on a diffusion of its own (602.3 mV extracted, start-up 10.56 us at tt), the
    one finger above 6 um in a ratio of the blocks (the kit check "A wide single finger"
    above). xmbp1's fingers move the CM by 1 mV only, since stage 1's sources and
    xmpbn1 both follow vbp.
62. The three circuit faults patched the cells alone. Once a block is drawn its extraction
    is simulated, so a patched schematic changed nothing: the pd fault read "no item of
    spec:t_wake_code0 went from pass to fail". Fix: each patch plants its slip in the cell
    and in its script alike (LVS still matches), with `make layout` as its build; at tt
    the settling row then read 976 ns, the span 5.5 mV and the code-0 wake-up 40 us.
63. Magic writes rhigh without nSD, and LVS then read the CMFB's sense resistors as rppd.
    layout/extblock.py now copies pSD onto nSD in the rhigh cells (the core has none).
64. The CMFB's steering diodes (20u/2u) are drawn in 5u fingers and stage 1's steered
    share (28u/2u) in 5.6u fingers. 20u does not split into 5.6u fingers, and 22.4u (four
    of them) would move the 1.4:1 mirror, which sets the output CM's balance. Listed in
    signoff/pending (cmfb_diode_fingers).
65. The network's ratio mismatch: on its block bench the sides' difference of Rf/Rin has a
    sigma of 0.139% over 30 fixed-seed samples at tt, up to 0.576% (the rppd segments'
    own mismatch; two 61.6 um segments a resistor give the same spread as one 123.2 um
    bar). A difference d turns input CM into a differential output of d/2, so 0.576%
    alone gives 50.8 dB and one sigma, 0.139%, gives 63 dB: enough to account for the
    common-mode rejection's miss at 1 kHz (51.58 dB worst, 13 of 30 under 60 dB), though
    the two benches' samples are different draws and were not compared one by one. Halving
    the spread takes four times the area (6 dB). Not done; the row is a stretch row.
66. Extraction costs CPU time: the supply deck at tt (plain ngspice, six runs side by
    side) took 15.1 to 17.6 CPU-s with the five blocks extracted against 12.4 to 13.5 with
    the four new ones as schematics. The parasitic capacitors cost nothing (15.4 s without
    them); every finger and unit is a device of its own in the extraction (stage 2's 46
    sinks are one m=23 device a side in the schematic), and every resistor segment an
    instance of the kit's rppd or rhigh model. Merging the parallel MOS instances would
    give 2.3 s of the 4 s back but would also merge their mismatch draws, so it is not
    done. The network went from sixteen segments to eight and the bias's filter from eleven
    to five; the buffer's configuration's whole release run went from 3,045 to 2,940 CPU-s
    with them, inside the run-to-run spread of note 55.

### The crossings with every block extracted

The same benches as in "Crossings" ran once more at the seven crossings, with all five
blocks extracted (`signoff sim benches/crossings.toml BENCH --corner ...` on the code of
3ab9003, 2026-12-25, outside CI; 1,663 CPU-s by /usr/bin/time over nine of the benches,
the span and powerdown runs not timed), and ss_cold from the release run of
3ab9003 (its supply figure the powerdown bench's active current, since the supply row
runs at tt only):

| figure | ss_cold | ff_hot_1v08 | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot | ff_wcs_cold_1v08 | ff_wcs_hot_1v08 |
|---|---|---|---|---|---|---|---|---|
| DC gain (dB) | 73.7 | 69.3 | 72.7 | 70.1 | 76.6 | 72.3 | 74.0 | 70.4 |
| pm_dm (deg) | 72.9 | 68.7 | 67.6 | 68.7 | 73.4 | 73.7 | 72.8 | 73.4 |
| pm_cm (deg) | 74.2 | 61.5 | 66.4 | 63.9 | 73.9 | 70.1 | 73.9 | 70.1 |
| settling (ns) | 98.2 | 99.1 | 92.6 | 100.3 | 93.8 | 107.5 | 93.2 | 108.1 |
| static gain error (%) | -0.043 | -0.071 | -0.048 | -0.066 | -0.030 | -0.050 | -0.042 | -0.063 |
| output CM (mV) | 603.2 | 598.3 | 602.1 | 598.3 | 605.7 | 603.0 | 602.9 | 599.7 |
| lowest fold node (V) | 0.634 | 0.780 | 0.631 | 0.684 | 0.960 | 1.022 | 0.720 | 0.782 |
| noise (uVrms) | 128.6 | 143.8 | 119.7 | 144.4 | 127.3 | 153.7 | 127.4 | 154.0 |
| supply (uA) | 421.3 | 434.9 | 417.3 | 419.2 | 447.5 | 446.0 | 439.6 | 439.2 |
| start-up (us) | 11.49 | 10.60 | 10.90 | 10.78 | 10.38 | 10.40 | 11.19 | 11.19 |
| late inputs (us) | 2.70 | 1.18 | 2.39 | 2.11 | 1.81 | 1.27 | 2.00 | 1.38 |
| distortion (dB) | -94.2 | -92.1 | -95.1 | -91.2 | -104.0 | -101.2 | -95.0 | -91.1 |
| trim span (mV) | 21.15 | 21.91 | 18.65 | 20.27 | 23.94 | 26.33 | 22.85 | 25.10 |
| function (uV) | 0.6 | 0.6 | 0.3 | 0.8 | 0.6 | 0.5 | 0.6 | 1.1 |
| powered down (uA) | 0.003 | 0.311 | 0.003 | 0.039 | 0.014 | 0.317 | 0.013 | 0.309 |
| wake-up, code 0 (us) | 1.36 | 1.16 | 0.64 | 1.24 | 1.17 | 1.37 | 1.39 | 1.63 |
| wake-up, code 127 (us) | 7.93 | 7.01 | 6.64 | 6.96 | 8.19 | 8.47 | 8.10 | 8.38 |

Every row is met at every crossing but the wake-up at code 127 (6.64 to 8.47 us, the row
listed in signoff/pending), and no block stopped working. Against the crossings with only
the core drawn (the table in "Crossings") the figures moved little: DC gain by up to 0.5
dB, the phase margins by up to 0.8 deg, settling by up to 2.2 ns, the output CM by up to
0.5 mV, noise by up to 0.5 uV, the span by up to 0.2 mV.

## CI's CPU time

The power-down mode's benches and fault added about 500 CPU-s to CI (signoff sim at the
five corners with 8 workers: wake 254 s, powerdown 105 s; the fault runs the wake bench at
the five corners on the broken buffer). Measured on clean clones, one after the other
(README, "Results"): e6c8a51 7,069 and ad5387e 4,291 CPU-s (61% of it); then c650bbf
3,939 and e6c8a51 7,883 CPU-s (50.0%); then 4d6a711 3,135 and e6c8a51 6,206 CPU-s (50.5%,
32 CPU-s over); then d913721 2,980 and e6c8a51 6,734 CPU-s (44.3%, note 59). Earlier the
same day 961b0bc had spent 2,841 against 6,788 (42%).

55. The CPU time of one run moves a lot on this machine: the model bench at tt, one
    worker, 106 s for 961b0bc's code and 82 s for 1c94ba9's right after it; the function
    bench at five corners with 8 workers, 188, 194, 203 and 240 s over four runs of two
    codes; e6c8a51's whole CI 6,788, 7,069 and 7,883 CPU-s on the same day. A single pair
    of CI runs tells the share no closer than that spread.
56. Side by side, `make signoff` gave each configuration all 8 cores, so up to 16 ngspice
    runs shared them; the configurations now run one after the other, each on all the
    cores (4,291 CPU-s side by side, 3,939 one after the other, a pair each, inside the
    spread of note 55). The decks now set num_threads=1 as signoff's start-up file
    already does: a plain ngspice run of the function deck at tt spread the device models
    over threads and spent 58 CPU-s for 30 s of wall time, against 36 CPU-s on one
    thread, with the same figures; under signoff nothing changes.
57. Tried and not kept: the wake transient's step limit at 200 and 500 ns against 50 ns
    (plain ngspice at tt, three runs side by side) spent 34 and 36 CPU-s against 43 (in
    signoff sim, note 53, 200 ns had saved nothing), and moved the code-127 wake-up from
    7.486 to 7.443 and 7.220 us. Not tried: taking the
    settled values from the transients' ends instead of operating points (an unsettled
    record would then never read 40), and waking from a 20 us power-down instead of the
    powered-down operating point (its floating nodes would not have decayed).
58. The planted fault's runs simulated both codes' 41 us wake-ups of a dead buffer at each
    corner, about 35 CPU-s a corner to read 40. The wake deck now stops after a grossly
    wrong code-0 point (over 10% off -(input), or its CM over 100 mV off vocm; the post
    script's own check is 1% and 20 mV), and the post script reads 40 from that point
    alone, while a good code-0 point without its transients fails the run. The faulted
    run at tt took 10 CPU-s; the clean run's figures did not move (signoff sim at tt).
59. The pair of 4d6a711 missed the half by 32 CPU-s. Where its CPU time went, read off the
    run folders' first and last file times (each run on one thread): the model bench 571
    s, the span runs 535, trim 374, startup 297, the sampled rejection 291, wake 160, step
    148, function 145, the Cc fault 124, the rest under 90 each; 336 of the runs'
    operating points were the 20 us pseudo-transient, about 4 CPU-s each at full supply
    (plain ngspice with signoff's start-up file, tt, extracted core, 4.6 s with loading;
    the wake deck's four points 18.5 of its 34.6 s). The pseudo-transient at steps of up
    to 100 ns in place of 50 ns (tried and dropped in note 34, when a saving of about 15%
    was not enough) took the wake deck's four points (run as operating points alone, with
    loading) from 14.5 to 11.1 s at ss_cold and from 14.8 to 12.2 s at ff_hot, with the
    outputs within 23 nV; in CI the whole run went from 3,135 to 2,980 CPU-s, every one of
    the 319 values within 1.1e-4 (relative) of the earlier run's (the largest,
    t_wake_code0 at ff_cold, 69 ps), the span rows unchanged, and the same operating-point
    counts and fallbacks. Not taken: 200 ns (2.8 s against 4.6 s at tt, outputs within 9
    nV, never run at the other corners), a shorter pseudo-transient (10 us left v(lp) 82
    uV short on the startup deck at tt; note 34 had the CM 40 uV short), and transients
    from uic (the startup deck's four supply ramps start from a cheap zero-supply point
    already: 44.8 against 46.0 s).

67. With the five blocks extracted, a whole release run of the buffer's configuration
    spent 2,940 CPU-s and the core's 595 (8fd1173, 2026-12-25), against about 2,700 for
    the two before (note 59's pair, with only the core drawn). The pseudo-transient at
    steps of up to 200 ns in place of 100 ns (note 59 had left it untried beyond tt) gave
    2,760 and 585 CPU-s for the same two configurations (plain `signoff run` of copies
    that differed only in that line, run after the release runs), with every one of the
    319 values within 5.2e-5 (relative) of the 100 ns run's: the largest move
    t_wake_code0 at ff_hot, 0.678478 to 0.678513 us; the span rows unchanged. Taken.
68. The clean clone of bdb5b64 spent 3,610 CPU-s in CI (577 s wall), of which the Cc
    fault's runs of the step bench were 194 (each run folder's first and last file
    times). Stage 2's own bench now measures its Miller capacitance too: a second copy with
    both outputs held at 0.6 V and o1 driven, the current into o1 at 100 kHz over j 2 pi f
    (Cc with the PMOS gate; Rz adds under 0.3%). It reads 2.90 pF at tt, 3.17 at the wcs
    corners and 2.62 at the bcs ones (the MIM's spread), held to 2.8 pF and a fifth either
    way by two rows. The Cc fault is planted against the larger side's row there, where
    it reads about 29 pF: the fault's runs take seconds in place of 194 CPU-s.
69. The clean clone of eec8718 (the Cc fault on stage 2's bench) spent 3,256 CPU-s (489 s
    wall), e6c8a51's beside it 6,618 (1,035 s wall): 49.2%, against 62.5% for the
    architecture's budget once every block is drawn, and 15% over 83bfe55's 2,828 CPU-s.
    Exit 0, 308 tests passed, the same verdicts as the release runs, and every value of
    the three configurations within 8e-6 of theirs. The clone of cba1e38 (the review's
    mends) spent 3,224 CPU-s (478 s wall), exit 0, 309 tests, the same verdicts and
    values.
82. The power-down mends cost CI about 15%: clean clones one after the other, b4c5cda 3,783
    and 6f7a937 4,317 CPU-s (+14%), then c6ce0aa 3,428 and b4c5cda 2,952 (+16%), against the
    10% budget set for them. Where it went: the extracted netlist holds 635 MOS instances
    against 603 (stage 2's switch alone is 20 fingers, each an instance; the CMFB's switches
    and pull-down 5, the core's timer, inverter and bypass 7); the span deck's first
    operating point at tt (extracted blocks, plain ngspice with signoff's start-up file)
    took 1,047 Newton iterations against 973 and 2.60 against 2.48 ms of device loading an
    iteration; the model bench at tt on one worker (signoff sim, extracted blocks) 98.5
    against 88.7 CPU-s. Swapping the old CMFB into the new netlist alone took that point to
    964 iterations; forcing the core's bypass off, or tying the sinks' or the sense
    switches' nodes to their neighbours, moved none. Nothing in those devices is there for
    the simulator, so the cut went into the operating-point method: the pseudo-transient at
    steps of up to 400 ns in place of 200 ns. Coarser limits gave nothing more: 500 ns, 1 us
    and 2 us gave the same 943 iterations and the same outputs to ten digits at that point
    (the step no longer set by the limit), and 15 us in place of 20 left the output common
    mode 2.5 uV short. At that point: 943 iterations, the outputs within 27 nV and their
    difference within 0.1 nV of the 200 ns point. A whole `make signoff` of c6ce0aa's clone
    with 400 ns (plain run, not release, extracted blocks): every verdict SIGNOFF PASS as
    before, the core's and the four blocks' values identical, the buffer's 253 values within
    1.0e-3 (relative) of the 200 ns run's: t_wake_code0 at ss_hot 0.841303 against 0.840469
    us, at tt 0.763419 against 0.763322, every other within 6e-5; the run folders' times
    summed 3,059 against 3,339 s (the span runs 477 against 564, the model 524 against 567,
    startup 280 against 314). Not rerun with 400 ns: the crossings, `make box`, `make
    spread100` and `make records` (their recorded figures are the 200 ns runs').
83. The clone of 6664f76 (400 ns) still spent 12.1% over b4c5cda's beside it (3,268 against
    2,916 CPU-s). The model bench's own time, profiled at tt on one worker (extracted
    blocks, each ngspice command timed): 65 operating points 26.4 s, 4,761 prints of delvto
    for the read-back 23.0 s (b4c5cda's 4,623 took 18.0 s), the transient 9.6, 7 readings of
    the deck 7.9. A print took about 12 times as long with an operating point's plot current
    (17 prints of 99 instances: 33 against 2.7 ms; the plot holds a vector of every node of
    the extracted netlist). The read-back now prints with the constants' plot current and
    sets the earlier plot back: prints 12.9 s, the bench 69.8 CPU-s against 77.0 before
    (that run under Python's profiler), every line of its output and its parameter file the
    same (the file byte for byte). Even so a print's time grows with the plots held (1.2 ms
    over the first ten operating points of a reading, 5.2 over the last). Not taken:
    destroying each operating point's plot once read, which would stop that growth; ngspice
    then names the next plot after a destroyed one, and tester/ngspice.py's check that an
    analysis made a new plot (NgSpice.finish) rests on names not coming back. The pair after
    it: c3c8a4d 3,134 and b4c5cda 2,987 CPU-s, 4.9% over; then b4c5cda 3,264 and d2c9f18
    3,391 CPU-s, 3.9% over (README, "Results").

## The power-down mends

The review of the drawn blocks (E1) found the powered-down buffer taking current from its
inputs as well as from avdd. The powerdown bench now counts every pin that the chip drives:
avdd, inp, inn and vocm, each pin's mean over the last microsecond of three input levels
(the common mode 20 us after pd's edge, then +0.4 V and -0.4 V differential held 2 us
each), the magnitudes summed, codes 0 and 127; the iref pin's current is printed apart.
Its post script, benches/powerdown_post.py, is tested on records of known currents in
tests/test_powerdown.py. Before the mends it read, at ff, 70 C, 318 nA from avdd and
417 nA from each input at the common mode (1.15 uA), and 2.12 uA with 0.4 V held,
because 0.9 uA then ran from one input to the other through Rin, Rf and the CMFB's two
250 kohm sense resistors (signoff sim of the bench at ff_hot on the code of b4c5cda,
extracted blocks).

Three mends:
- abat_stage2: the 46 sink units' common source, net sinks, reaches avss through one
  60u/0.13u NMOS switch on npd, drawn on the block's axis under the sink row. Powered
  down, the sinks then sit on a floating source and their leakage stops. The short
  device leaks least per width (plain ngspice, ff, 70 C, Vds 0.9 V, Vgs 0: 17 nA for
  4u/3u, 127 nA for 10u/0.5u, 17 nA for 10u/0.13u).
- abat_cmfb: each sense branch (the rhigh resistor with its shunt capacitor) ends on a
  node of its own, joined to cms by a 6u/0.13u PMOS on pd (7.7 kohm at ss, -10 C with the
  node at 0.6 V, 3% of the sense; an NMOS of 2u/0.13u on avdd is 487 kohm there), and a
  0.5u/0.5u NMOS pulls cms to avss when powered down.
- abat_trimdac, in the core: the gate-line filter xrf is bypassed by a 0.5u/0.5u NMOS
  (under 10.3 kohm at ss, -10 C, 1.08 V, nref staying under 0.39 V) while powered down
  and for 3.5 to 3.9 us after pd falls. The timer is a node held at avss by a 0.5u/0.5u
  NMOS on pd while powered down and charged after the edge by a 0.5u/19u PMOS on vbp
  (64 to 79 nA in the circuit) into a 36 um2 PMOS capacitor; one inverter turns it into
  the switch's gate. pd joins abat_core and abat_trimdac after trim0, and the core is
  redrawn with the six devices (99.7 x 160.3 um).

Results, extracted blocks (signoff run --release of 4bb46d3, every configuration SIGNOFF
PASS): the power-down current from every pin 0.031 to 0.340 uA at the five corners
(ff_hot 0.340, of it 0.268 from avdd), the wake-up 2.08 to 2.88 us at code 127 and 0.71
to 0.84 us at code 0. At the seven crossings (signoff sim of the powerdown and wake
benches on the same code): the power-down current 0.009 to 0.377 uA (ff_wcs_hot_1v08), the
wake-up 2.09 to 2.90 us at code 127 (ss_bcs_hot) and 0.70 to 0.79 us at code 0. The code-0
wake-up also got faster (1.69 us before at ss_hot): at code 0 the limit had been the
output CM's 20 mV band, about 21 mV off vocm 1 us after the edge at tt, which fits the 62
unselected units' common-mode current arriving late through ng's filter (an inference,
not checked further). Opening the bypass moves the output by about 0.1 mV (doc/wake.png,
inside the 0.4 mV band). The trim DAC's block bench gives the filter's corner and the
trim path's noise as before (112 to 117 kHz, 2.8 to 3.3 nV/rtHz white, 11.1 to 13.7 uV
of flicker at tt, plain ngspice). The whole buffer's noise at ss_hot stays 154.6 uVrms.

The crossings after the mends, every block extracted (`signoff sim benches/crossings.toml
BENCH` at the seven crossings on the circuits of 4bb46d3, 2026-12-25, outside CI; 2,262
CPU-s by /usr/bin/time over the nine benches before the power-down pair, whose runs are
named above):

| figure | ff_hot_1v08 | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot | ff_wcs_cold_1v08 | ff_wcs_hot_1v08 |
|---|---|---|---|---|---|---|---|
| DC gain (dB) | 69.0 | 72.6 | 70.1 | 76.5 | 71.9 | 73.8 | 70.1 |
| pm_dm (deg) | 68.4 | 67.3 | 68.4 | 73.1 | 73.5 | 72.4 | 73.1 |
| pm_cm (deg) | 60.7 | 65.4 | 62.9 | 73.5 | 69.6 | 73.5 | 69.6 |
| settling (ns) | 100.0 | 93.4 | 101.2 | 92.5 | 106.3 | 91.5 | 106.4 |
| static gain error (%) | -0.074 | -0.049 | -0.066 | -0.031 | -0.052 | -0.042 | -0.065 |
| output CM (mV) | 598.7 | 601.7 | 598.3 | 605.7 | 603.6 | 602.9 | 600.3 |
| lowest fold node (V) | 0.782 | 0.633 | 0.687 | 0.962 | 1.024 | 0.722 | 0.785 |
| noise (uVrms) | 143.8 | 119.7 | 144.4 | 127.3 | 153.8 | 127.4 | 154.1 |
| supply (uA) | 426.0 | 406.8 | 409.9 | 439.4 | 438.8 | 429.5 | 430.3 |
| start-up (us) | 10.58 | 10.89 | 10.76 | 10.35 | 10.37 | 11.18 | 11.18 |
| late inputs (us) | 1.18 | 2.51 | 2.12 | 1.82 | 1.27 | 2.00 | 1.38 |
| distortion (dB) | -92.1 | -95.2 | -91.4 | -103.9 | -101.0 | -95.1 | -91.2 |
| trim span (mV) | 21.91 | 18.65 | 20.27 | 23.94 | 26.33 | 22.85 | 25.10 |
| function (uV) | 0.8 | 0.4 | 0.9 | 0.6 | 0.3 | 0.5 | 1.2 |
| powered down, every pin (uA) | 0.336 | 0.009 | 0.038 | 0.051 | 0.353 | 0.075 | 0.377 |
| wake-up, code 0 (us) | 0.70 | 0.75 | 0.79 | 0.73 | 0.77 | 0.71 | 0.73 |
| wake-up, code 127 (us) | 2.58 | 2.35 | 2.90 | 2.09 | 2.50 | 2.13 | 2.56 |

Every row is met at every crossing. Against the crossings before the mends ("The crossings
with every block extracted") the figures moved by at most 0.4 dB of DC gain, 1.0 deg of
phase margin, 1.7 ns of settling and 0.6 mV of output CM; the span did not move.

70. The stage-2 switch at 20u/0.13u took 12% of stage 2's current. Cause: the sinks mirror
    vtn, so the switch's drop is source degeneration, and 8 mV at ss, -10 C is worth
    about 12% in these units. Fix: 60u/0.13u, 2.8 mV and 4.0% less current at ss_cold
    (46 units against an unswitched copy); stacked under the sinks it leaks 29 nA at ff,
    70 C (7.7 nA at 20u). The sinks then carry 1.2 times the falling edge's 92 uA at
    ss_cold, where DR9 asks 1.25; the settling row reads 96.2 to 106.5 ns at the five
    corners against 250 ns. The active supply current at tt fell from 432.9 to 424.8 uA.
71. With the sense switches open, cms floated up to 1.07 V (the PMOS switches' drains in
    the avdd well) and held the error pair on, which kept feeding its tails' leakage from
    the vcmfb pull-up (avdd 327 nA at ff, 70 C, schematic). Fix: the cms pull-down, which
    takes the tails' nodes to 45 mV and avdd to 249 nA. What is left in the tails comes
    through the vocm side's cascode and xmeb, whose gate stays at vocm; not cut.
72. DRC M1.b on the CMFB's two-finger 0.13u PMOS: the generator leaves the two gate pads
    0.08 um apart. Fix: a metal1 bar across both pads at their full 0.21 um height (a
    0.2 um bar left 5 nm notches that M1.b flags too).
73. DRC M5.f: a metal5 strap 0.4 um from the CMFB's 12.9 um MIM bottom plate broke the
    wide-metal spacing (0.6 um). Fix: 0.7 um.
74. DRC M2.d and M2.b on the cms pull-down: its 0.5 um contact pads were too small, and
    growing the drain's upward brought it near the gate stub. Fix: both grown downward.
75. The switch's 4% cost the stage-1 PMOS cascodes 3 to 4 mV (make margins, schematic:
    47 mV at ff_cold and 49 at ff_hot, against 50 and 53 on the cells of b4c5cda). Cause:
    vpc comes from xmr, a replica of stage 2's PMOS at its current density, and stage 2
    now runs 3 to 4% below it, so o1 rises against the replica's level. Fix: xmr 3.1u in
    place of 3u, stage 2's density with the switch: 49 and 52 mV, while the fixed PMOS
    sources went from -1 to -3 mV and the CMFB diodes from 12 to 10 mV at ff_hot (both
    were under the rule before and stay listed in headroom_dr3).
76. The first wake-up timer ran a node down from avdd by a vtn fraction into a 4u/4u NMOS
    capacitor: a 1.10 us window, and 5.28 us at ss_cold (schematic). nref itself is still
    rising 1 us after the edge and comes within a few tenths of a mV only after 2 to 3 us
    on the extracted core, so the window must outlast that. Fix: four times the capacitor.
77. That timer held its 65 um2 NMOS capacitor at avdd through power-down, and the gate's
    leakage took idd_pd at ff, 70 C from 0.318 to 0.560 uA. Fix: the timer the other way
    round, held at avss while powered down and charged after the edge, into a PMOS
    capacitor whose gate leaks 14 nA with the supply across it and nothing in operation.
78. Tried and dropped: a transmission gate for the bypass (1u/0.5u each side). With nref
    under 0.39 V the PMOS adds no conduction, and the gate put up to 0.53 mV of charge on
    ng against about 0.3 mV for the lone 0.5u/0.5u NMOS.
79. Two device decks on their own disagreed with the same devices in the circuit: the NMOS
    capacitor's gate leakage read 1.64 uA alone against 0.23 uA in the circuit, and the
    vbp fraction 8 nA at 70 C alone against 64 to 79 nA. Not explained; the cell's
    comments give the in-circuit figures only.
80. The mismatch-sampled figures moved although the nominal ones did not: the span's worst
    of 30 samples at ss_cold went from 20.36 to 20.07 mV with its nominal 21.149 mV
    unchanged, the offset after trim's worst from 173.5 to 160.1 uV and the CMRR's worst
    from 51.6 to 54.5 dB. The likely cause, not checked, is that the new devices change
    signoff's draw, so the samples are other dies.
81. The trim DAC's plain-ngspice harness (benches/blocks/trimdac_tb.sp, not a row) still
    holds the first design's budget of 127 uV a step within 10% and prints FAIL on it at
    70 C (145 uV), before the mends and after, with its figures unchanged to about 1e-5.
    The step was raised on purpose since (V_R 60 mV, so that the span holds on every die)
    and the harness's budget was not brought up to date.
