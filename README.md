# ABAT: fully differential ADC driver buffer, IHP SG13G2

ABAT is a hard macro in IHP SG13G2 (sg13_lv devices) that drives the 10-bit, 1 MS/s SAR
converter of a wearable ECG/PPG front end. It is an inverting unity-gain buffer: rppd
resistors around a two-stage fully differential OTA (an NMOS-input folded cascode, then a
PMOS common source with Miller Cc and nulling Rz), with continuous-time common-mode
feedback, cascode bias from a 10 uA reference, and a sign-steered 6-bit offset-trim DAC
whose step tracks the input pair's gm. It settles a 0.8 Vpp differential step to 0.1% in
250 ns into 2 pF per side from 1.08 to 1.32 V over -10 to 70 C; input common mode
0.9 V, output common mode 0.6 V; offset trimmed in production within 0.5 mV.

State: every block is transistors (hand-written SPICE in cells/) and every block is
drawn: the core (stage 1 and the trim DAC, abat_core), the network, stage 2, the CMFB and
the bias each have a short hand-placed Magic script in layout/ (`make layout`, picture in
doc/abat_blocks_layout.png), pass DRC, LVS and C-only extraction in signoff and the
project's layout rules check (`make rules`, Known issues below), and every row
simulates all five extracted, with estimated 10 fF loads on the nets between blocks until
the macro's top (floorplan, pins, LEF) is drawn. Each drawn block has a short bench and
row of its own (signoff/abat_blocks.toml). The benches that take many operating points
(the trim tester, the model bench and the span bench) solve the first by ngspice's
pseudo-transient and every later one by Newton from seeds of a solved point, checked,
with the pseudo-transient as fallback. The trim span holds on each of 30 mismatch samples
at the cold corner and at the cold fast-passive crossing, and the converter's figures
(distortion, supply and common-mode rejection) are benches of their own. A static pin pd
powers the buffer down for duty-cycled use: it then takes at most 0.34 uA from all its
pins together (avdd, the inputs and vocm; the chip's 10 uA reference is sunk apart) and
wakes within 2.88 us at trim codes 0 and 127 (signoff run --release of 4bb46d3,
extracted blocks). What is not met or not built stands in signoff/pending.

## Block diagram

```
            +------------------- abat_fb: Rf 16 k rppd --------------------+
            |                                                              |
 inp --Rin--+-- xp (~0.75 V)                                 o2n/outn -----+-- outn
            |   +-------------------- abat_ota ---------------------------+
            +---| abat_core (the drawn block)                             |
                |   abat_stage1   NMOS pair 96u/0.6u, 40 uA tail           |
                |                 PMOS sources: fixed 30 uA + CMFB share    |
                |                 PMOS cascodes -> cascoded NMOS loads      |
                |     fold a/b <- abat_trimdac  gm replica (1/8 of the pair)|
                |                  V_R, 63 binary sinks, sign steering      |
                |     o1a/o1b -> abat_stage2    PMOS CS 115 uA, Cc + Rz     |
            +---| abat_cmfb   rhigh sense of outp/outn vs vocm, NMOS pair   |
            |   |             -> vcmfb, gate of the steered PMOS share      |
            |   | abat_bias   iref 10 uA -> vbp vpc vbn vnc vtn ibtr        |
            |   |  pd --> inverters and switches in abat_bias, abat_cmfb,   |
            |   |         abat_stage2: every line to its off rail, iref sunk,|
            |   |         sinks' source and CMFB sense opened; in the core a |
            |   |         timed bypass of the DAC's gate-line filter        |
            |   +---------------------------------------------------------+
 inn --Rin--+-- xn                                           o2p/outp -----+-- outp
            |                                                              |
            +------------------- abat_fb: Rf 16 k rppd --------------------+
```

outp - outn = -(inp - inn). The xp device's branch (fold a, o1a) drives outn; the CMFB's
error amplifier inverts; trim6 = 1 sinks from fold a and lowers outp - outn (polarity as
in the architecture, "Block diagram").

Ports: `abat inp inn outp outn vocm iref trim6 trim5 trim4 trim3 trim2 trim1 trim0 pd avdd avss`;
pd at avss is active, at avdd powered down (a static pin).

## Results

From `signoff run CONFIG --release` of 4bb46d3 on 2026-12-25, one configuration after the
other: `signoff/abat.toml` (every locked row and the project's rows), `signoff/abat_core.toml` (the span) and
`signoff/abat_blocks.toml` (the four other blocks' own rows), at all five corners (tt; ss
and ff at -10 and 70 C with the supply at its ends) and, for the span, the cold
fast-passive crossing (ss_bcs_cold: ss MOS, -10 C, 1.08 V, low-resistance passives), with
30 fixed-seed mismatch samples where a row asks for them (build/signoff/*/spec/table.md of
that run). Every figure is **extracted blocks**: all five drawn blocks from their C-only
extraction, with an estimated 10 fF on each net between blocks until the top is drawn.
The verdicts: all three configurations SIGNOFF PASS at the release bars. Only SIGNOFF
PASS is a sign-off.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| sampling-instant error over a 1 MS/s sequence, typical corner | at most 400 | 0.5 | uV | tt | met |
| the same, every corner | at most 400 | 1.3 | uV | ss_hot | met |
| 0.8 Vpp step to 0.1% (0.4 mV), 2 pF behind 200 ohm a side | at most 250 | 106.5 | ns | ss_hot, code 0 | met |
| open-loop differential DC gain, loaded by the network | at least 60 | 70.7 | dB | ff_hot | met |
| phase margin, differential loop | at least 55 | 67.4 | deg | ff_cold | met |
| phase margin, common-mode loop | at least 45 | 60.7 | deg | ff_hot | met |
| offset after trim, 27 C, 1.2 V | at most 500 | 160.1 | uV | tt, worst of 30 samples | met |
| offset drift after trim over supply and temperature | at most 1500 | 293.3 | uV | tt, worst of 30 samples | met |
| pre-trim offset sigma (stretch) | at most 3000 | 1875 | uV | tt, 30 samples | met |
| input-referred noise, 1 Hz to 10 MHz, codes 0, 63, 127 | at most 180 | 154.6 | uVrms | ss_hot | met |
| supply current into avdd at 1.2 V (iref's 10 uA, the inputs' and vocm's currents not counted) | at most 480 | 424.8 | uA | tt | met |
| start-up after a 10 us supply ramp, codes 0 and 127, to 10% of the settled output | at most 20 | 11.48 | us | ss_cold | met |
| start-up with the inputs arriving after avdd (project's row) | at most 20 | 2.93 | us | ss_cold | met |
| static gain error, settled levels of the step (project's row) | -0.1 to 0.1 | -0.060 | % | ff_hot | met |
| distortion, 0.8 Vpp at 100 kHz, harmonics 2 to 5 (project's row) | at most -74 | -90.5 | dB | ss_hot | met |
| supply rejection at 1 kHz / 1 MHz (stretch) | at least 60 / 40 | 74.3 / 51.6 | dB | tt, worst of 30 samples | met |
| common-mode rejection at 1 kHz (stretch) | at least 60 | 54.5 | dB | tt, worst of 30 samples | **missed** (11 of 30 under 60); in signoff/pending |
| common-mode rejection at 1 MHz (stretch) | at least 40 | 54.5 | dB | tt, worst of 30 samples | met |
| trim span at the buffer input, either sign (the core's row) | at least 16 | 18.65 | mV | ss_bcs_cold (21.15 at ss_cold) | met |
| the same on every die (the core's project row) | at least 16 | 17.52 | mV | ss_bcs_cold, worst of 30 samples (20.16 at ss_cold) | met |
| model against transistors, offset (combined threshold shifts) | at most 300 | 182.3 | uV | ff_cold | met (128.3 to 182.3 at the five corners) |
| current from every pin but iref powered down, codes 0 and 127, inputs at the CM and +-0.4 V held (project's row) | at most 1 | 0.340 | uA | ff_hot (0.268 of it from avdd) | met |
| wake-up from power-down, codes 0 and 127 (project's row) | at most 5 | 2.88 | us | ss_hot (2.08 to 2.88) | met |
| the same at code 0 (project's row) | at most 5 | 0.84 | us | ss_hot | met |
| network: each side's Rf/Rin - 1, magnitude (block row) | at most 0.05 | 0.00011 | % | ss_hot | met |
| network: the sides' Rf/Rin difference (block row) | at most 0.2 | 0.00013 | % | ss_hot | met |
| the same over 30 samples (block row, stretch) | at most 0.2 | 0.576 | % | tt, worst of 30 samples | **missed** (12 of 30 over; enough to account for the CM rejection's miss) |
| stage 2's gain at its DC point, loaded (block row) | at least 16 | 19.44 | dB | ff_hot | met |
| stage 2's Miller capacitance, larger / smaller side (block rows) | 2.24 to 3.36 | 3.17 / 2.62 | pF | ss_hot / ff_cold | met |
| CMFB's transconductance into one fold (block row) | at least 42 | 106.5 | uS | ss_hot | met |
| bias lines' unit currents from nominal (block row) | at most 10 | 7.79 | % | ss_hot | met |

The drawn blocks, each with zero DRC errors in the kit's deck, an LVS match and C-only
extraction (signoff's area and wiring figures, same run). The present GDS has one
substrate tie more in the core, beside the sink array's left column, and the CMFB's left
shunt capacitor 0.1 um further from the right one, for the kit's LU.b and M5.f (Known
issues): the same areas, and the core's extracted wiring 1,894 fF (`.ci/run` of 89f45ce,
where `make rules` found none of LU.b and M1.f to M5.f in any block):

| block | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|
| abat_core | 99.7 x 160.3 | 15,990 | 1,889 |
| abat_stage2 | 167.5 x 57.8 | 9,683 | 275 |
| abat_bias | 54.7 x 58.1 | 3,206 | 175 |
| abat_fb | 29.8 x 71.2 | 2,128 | 167 |
| abat_cmfb | 38.9 x 39.6 | 1,540 | 210 |

The planted faults of that run were all caught: Cc tenfold large in stage 2's cell and
script by stage 2's Miller capacitance row on the block's own bench, the trim reference's
decimal slip in the bias's cell and script by the trim span row, the sign wires crossed in
the core's script by LVS, stage 2's Miller capacitors on the wrong output tracks in its
script by LVS, and the NMOS load line's power-down switch on pd's wrong phase by the
code-0 wake-up row. At the seven crossings of the architecture every row was met too,
with the power-down current at most 0.377 uA and the wake-up at most 2.90 us (signoff sim
of each bench at the crossings on the circuits of 4bb46d3, outside CI; design notes, "The
power-down mends"). `make margins` was rerun on the mended cells (doc/margins.md).

CI's cost, measured with `/usr/bin/time -f "%e s wall, %U s user, %S s sys" bash .ci/run`
on clean clones, HOME an empty folder, one after the other on this machine's 8 cores
(CPU-s are user plus sys). The budget with every block drawn is a quarter over what the
power-down mode's work reached (2,828 CPU-s for 83bfe55, its last clone): 3,535 CPU-s.
The architecture's own measure is the share of e6c8a51's CPU time (every operating point
a pseudo-transient) measured beside the clone, half of it with only the core drawn and
that plus a quarter, 62.5%, once every block is drawn:

| clone | e6c8a51 beside it | this project | share |
|---|---|---|---|
| earlier on 2026-12-25, before the power-down mode | 6,788 CPU-s (1,070 s wall) | 961b0bc: 2,841 CPU-s (399 s wall) | 42% |
| c650bbf, the configurations one after the other | 7,883 CPU-s (1,230 s wall) | 3,939 CPU-s (578 s wall) | 50.0% |
| d913721, operating points at steps of up to 100 ns | 6,734 CPU-s (1,049 s wall) | 2,980 CPU-s (456 s wall) | 44.3% |
| 83bfe55, the power-down mode's last commit | not run | 2,828 CPU-s (437 s wall) | |
| bdb5b64, every block drawn and extracted | not run | 3,610 CPU-s (577 s wall) | |
| eec8718, the Cc fault on stage 2's own bench | 6,618 CPU-s (1,035 s wall) | 3,256 CPU-s (489 s wall) | 49.2% |
| cba1e38, the review's mends | not run | 3,224 CPU-s (478 s wall) | |

eec8718's run is 15% over 83bfe55's and 49.2% of e6c8a51's beside it, within both budgets;
bdb5b64's, before the Cc fault moved to stage 2's own bench (194 CPU-s of it), was 2% over.
Drawing the other four blocks costs about a quarter more a simulation (the supply deck at
tt, note 66) (each finger and resistor segment is an instance
of its own), less the pseudo-transient's steps of up to 200 ns (design notes, notes 66 to
68; 400 ns since note 82). The same code's CPU time moves by up to a quarter from one run
to the next on this machine (note 55). eec8718's run: exit 0, 308 tests passed, the buffer SIGNOFF OPEN
(t_wake only), the core and the four blocks SIGNOFF PASS, and every value of the three
configurations' spec/values.csv within 8e-6 of the release runs above.

The power-down mends were held to 10% over b4c5cda's CPU time (the last clone before
them), each pair measured as above, one after the other on the same machine:

| pair | b4c5cda | this project | over |
|---|---|---|---|
| the mends as first built | 3,783 CPU-s (573 s wall) | 6f7a937: 4,317 CPU-s (654 s wall) | 14.1% |
| the same, again | 2,952 CPU-s (459 s wall) | c6ce0aa: 3,428 CPU-s (530 s wall) | 16.1% |
| operating points at steps of up to 400 ns | 2,916 CPU-s (445 s wall) | 6664f76: 3,268 CPU-s (498 s wall) | 12.1% |
| and the model bench's read-back in the constants' plot | 2,987 CPU-s (458 s wall) | c3c8a4d: 3,134 CPU-s (478 s wall) | 4.9% |
| the same circuits and benches, with the open DR9 row | 3,264 CPU-s (499 s wall) | d2c9f18: 3,391 CPU-s (520 s wall) | 3.9% |

c3c8a4d's and d2c9f18's runs: exit 0, 321 tests passed, all three configurations SIGNOFF
PASS; d2c9f18 differs from c3c8a4d in comments, documents and signoff/pending only, and
the commits after it in documents only. A clone of d2c9f18 run alone just before that
pair spent 3,382 CPU-s (523 s wall), exit 0: the last pair's b4c5cda ran 9% above its
earlier runs, the machine's spread of note 55. Where the 15% went and what cut it:
design notes, notes 82 and 83 (the extracted netlist's 32 new MOS instances and the
iterations of the first operating point).

The layout rules check and the core's and the CMFB's layout mends for it (89f45ce; the
commits after it change documents, comments and the check's tests only), against the
architecture's budget of 5,000 CPU-s with the macro drawn, measured with `/usr/bin/time
-v` on clean clones on 2026-12-26, one after the other: 89f45ce 5,089 CPU-s (767 s wall),
then 3af49a8, the commit before the mends, 4,133 CPU-s (638 s), then c90fd23 4,396 CPU-s
(685 s), and later e7ddd38 4,156 CPU-s (647 s); each exit 0 with all three configurations
SIGNOFF PASS (339 tests passed on 89f45ce, c90fd23 and e7ddd38, 321 on 3af49a8). The
simulations of 89f45ce and 3af49a8 wrote 69,230 and 69,221 points into their raw files,
so the spread between the runs is the machine's (note 55), not the mends'.

Release bars: the figures above are the release runs themselves (`signoff run CONFIG
--release` of 4bb46d3), SIGNOFF PASS for all three configurations. The release runs of
4d94ca7 (the same circuits, operating points at steps of up to 400 ns, design note 82)
were SIGNOFF PASS for all three too (extracted blocks): the core's and the four blocks' values the same, and
the buffer's 253 within 1.0e-3 (relative) of a plain run at 200 ns of the same circuits
(c6ce0aa's clone), the largest the code-0 wake-up at ss_hot, 0.841 against 0.840 us.

The datasheet (doc/datasheet.md) gives the same run's figures by corner.

## Known issues

What breaks the kit's rules or the project's own limits though the sign-off command does
not show it stands here, by the name of the check and item it would have in signoff.
Nothing is open under these names on this commit: `make rules` finds none of them.

- tool: signoff's drc runs the kit's KLayout deck, which checks two of the kit's rules in
  a form that does not see what these blocks draw. The project's own check,
  layout/rules.py (`make rules`, run by `make check` before the sign-off), stands in for
  these two rules only, on every drawn block's GDS; the deck's other rules are signoff's.
  tests/test_rules.py holds its small cases and the two planted layout faults it must
  find (tests/faults/layout_cmfb_plates_close.patch and layout_core_tie_gone.patch).
  - abat_core:drc:abat_core/LU.b, every part of N+Activ outside NWell within 20 um of a
    substrate tie: the deck passes a whole Activ shape once any part of it is in reach.
    The sink array's left column of 20 um fingers has a tie at each end (the centre's,
    and one beside the column under its channel's trunks); the right column's far ends
    lie 17.8 um from the tie at the row's end (read off 89f45ce's GDS).
  - abat_blocks:drc:abat_cmfb/M5.f and abat_core:drc:abat_cmfb/M5.f, 0.6 um beside a
    line wider than 10 um over a run of more than 10 um (M1.f to M4.f alike): the deck
    finds a narrow line beside a wide plate, but not two wide plates facing each other.
    The CMFB's two shunt-capacitor bottom plates (Metal5, 14.1 um square) face each
    other 0.6 um apart.

## Commands

Tools this project needs on the machine: ngspice 45 (program and shared library), Magic
and KLayout (the blocks' GDS), the IHP SG13G2 kit in $PDK_ROOT, Python 3.11 with numpy,
scipy, matplotlib, pytest and klayout (the layout rules check), GNU make and patch, and
**`signoff`**, the sign-off command (`signoff help`). Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

- The main job, the blocks' GDS and then the whole sign-off of every configuration in
  signoff/, one after the other, with its tables (build/signoff/NAME/spec/table.md), about
  10 minutes on this machine's 8 cores:

      make signoff

- The tests, as CI runs them (pytest, the pending list, the layout rules check
  `make rules`, then the whole sign-off):

      make check

While designing: `make sim BENCH=step CORNER=ss_hot` runs one bench at one corner;
`make margins` records Vds - Vdsat of every device in doc/margins.md; `make plots`
redraws doc/*.png and `make tables` the datasheet's tables from the last whole run.

The model's long records, outside CI: `make box` runs the model bench at the eight
supply and temperature points of the typical process (3 minutes with 4 workers on
2026-12-25), `make spread100` the trim bench on 100 fixed-seed mismatch samples at tt
(7 minutes with 4 workers the same day, beside the box), and `make records` writes
doc/records/ from the last whole run's parameter files, the box's and the 100 samples
(15 seconds).

## Repository

- cells/: one block a file, hand-written SPICE subcircuits (leaves abat_fb, abat_stage1,
  abat_trimdac, abat_stage2, abat_cmfb, abat_bias; parents abat_core, abat_ota, abat).
- benches/: the ngspice decks of each row (function, step, ac, stab, noise, supply,
  startup, thd, psrr, powerdown, wake), their post scripts, the span bench (span.py, a command on the
  seeded circuit), the margins generator, the crossings' configuration (crossings.toml)
  and the blocks' own benches (benches/blocks/: the network, stage 2, the CMFB, the bias,
  and the trim DAC's harness).
- model/: the offset model (abat_model.py), its command bench (bench.py) and the long
  records' generator (records.py, `make records`).
- tester/: the production tester (tester/abat_trim.py: trim direction, sign, 6-bit
  search, keep-best, drift over the supply and temperature box) and the measurement
  code (raw files, settling, harmonic distortion, and the ngspice shared-library session
  with its seeded operating points).
- layout/: one Magic script a drawn block (abat_core.tcl, abat_fb.tcl, abat_stage2.tcl,
  abat_cmfb.tcl, abat_bias.tcl, each on the kit's generators), the GDS post-step (EXTBlock
  over the poly resistors, nSD over rhigh), the layout rules check (rules.py, `make rules`)
  and the pictures' script.
- signoff/: abat.toml (the buffer) and abat_core.toml (the drawn core's span), each with
  its locked limits' copy (*.limits.toml), abat_blocks.toml (the four other drawn blocks,
  a short bench each), and pending (what is not met or not built).
- tests/: pytest; tests/cases/ inputs written here, tests/faults/ planted bugs.
- doc/: datasheet.md, design-notes.md (checks on the kit, each design failure, cause
  and fix), design_review.rst (each finding of the design reviews and what shows it fixed),
  margins.md (generated by `make margins`), the plots (generated by `make plots`), and
  records/ (the model's long records and their plots, generated by `make records`).
