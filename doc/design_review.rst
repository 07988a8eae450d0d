Design review table
===================

Each finding of the reviews of ABAT, its severity, the fix and the run or test that shows it.
"CI run" is `.ci/run` on a clean clone of b3b74b7 (2026-12-25): every row with the drawn core
extracted and the other blocks as schematics ("extracted core"). Other runs name their date.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - DR
     - failing case
     - severity
     - fix
     - shown by
   * - 1
     - Stability probe at the pins breaks no loop
     - high
     - stab deck builds abat_ota + abat_fb + load with a Tian probe per side between o2 and out
     - stab bench: pm_dm 68.4 to 73.7 deg, pm_cm 62.0 to 74.7 deg at the five corners (CI run, extracted core)
   * - 2
     - Noise at code 0 only; inoise_total already Vrms
     - medium
     - noise at codes 0, 63 and 127, the largest judged
     - noise bench prints each code; rppd thermal noise checked on one resistor (design notes, checks on the kit)
   * - 3
     - Fold node at 0.8 V starves the PMOS cascode
     - high
     - vpc from an avdd-referred replica of the stage-2 PMOS
     - make margins (doc/margins.md): PMOS cascodes at least 51 mV at every corner and crossing; the 50 mV rule is still open for other groups (signoff/pending, headroom_dr3)
   * - 4
     - No loop polarity fixed; wrong trim sense
     - high
     - xp branch drives outn, CMFB inverts, tester measures the trim direction
     - ac a0_sign = -1 at every corner; tests/test_trim.py on a reversed plant
   * - 5
     - gm replica in abat_bias has no 0.75 V net
     - medium
     - replica and V_R in abat_trimdac; the replica's gate level now rebuilt from the pair's tail by a diode of the input devices' density
     - span bench on the whole buffer, 21.1 to 23.2 mV at the five corners (CI run, extracted core)
   * - 6
     - Start-up at code 0 cannot see a dead trim reference
     - medium
     - start-up at codes 0 and 127, 40 us, unsettled reads 40
     - startup bench; tests/test_settle.py
   * - 7
     - Model agreement vacuous; stale op in the search
     - high
     - every op fresh and converged; device map by nets
     - tester tests (tests/test_trim.py, tests/test_ngspice.py); the model bench's device finder and checks (tests/test_model_bench.py); model_agreement 132 to 187 uV against 300 at the five corners (CI run, extracted core) and 135 to 190 uV at the eight supply and temperature points at tt (make box of 2026-12-25, extracted core); design notes, agreement attempts 1 and 2
   * - 8
     - @m[vdsat] voids runs; quiescent point misses swing ends
     - medium
     - margins only with --schematic at 0.4, 0.6 and 0.8 V per side
     - make margins
   * - 9
     - Full-scale step starves the cascode
     - high
     - I_P = 58 uA >= 1.2 (I_T + 63 I_lsb) = 1.2 (40 + 6); sinks 115 uA = 1.25 x 92 uA
     - step bench prints fold_min_v and o1_min_v at every corner; since the power-down mends the sinks' switch takes 4% of their current at ss_cold, where they carry 1.2 x 92 uA against the rule's 1.25 (design notes, note 70): open in signoff/pending, dr9_stage2_sinks
   * - 10
     - Settling budget misread tau and the input pole
     - high
     - w_u = gm1/(2 Cc) >= 2 pi 10 MHz at ss_hot, PM >= 65 deg
     - step at ss_hot 110.8 ns, pm_dm 73.7 deg there (CI run, extracted core)
   * - 11
     - Noise shares do not add up
     - high
     - R 16 kohm, gm1 raised, OTA share cut
     - noise bench: 154.9 uVrms worst (ss_hot, CI run, extracted core); breakdown in the design notes
   * - 12
     - Stage 2 at 2 x 60 uA
     - medium
     - stage 2 at 2 x 115 uA
     - ac a0_db 70.6 dB worst at ff_hot (CI run, extracted core)
   * - 13
     - CMFB error amp headroom at ss_cold
     - medium
     - NMOS pair in weak inversion, no level shift
     - make margins at ss_cold (CMFB tails)
   * - 14
     - CMFB cannot drive the whole PMOS-source gates
     - high
     - a separate steered share through a diode
     - stab: pm_cm 62.0 deg worst (CI run, extracted core), CM crossover above 4 MHz at the crossings

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - case
     - failing case
     - severity
     - fix
     - shown by
   * - 1
     - A buffer whose inputs arrive after avdd can latch low
     - high
     - fixed PMOS share below the NMOS load current (30 uA against 35 uA)
     - startup_late_inputs row: 2.67 us worst at ss_cold (CI run, extracted core)

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - L
     - failing case
     - severity
     - fix
     - shown by
   * - L1
     - Function rows compare the output with itself
     - high
     - err_uv reads 1e6 when a settled level is more than 1% off -(input at the pins) or the CM more than 20 mV off vocm
     - function deck on copies with xp and xn swapped (latched at -1.15 V) and with Rf 10% long (gain miss 9.9%): both read 1e6 at tt; clean deck 0.3 uV
   * - L2
     - Start-up cannot see a dead trim DAC
     - medium
     - code 127 must differ from code 0 by at least 8 mV at the buffer input, or the figure reads 40
     - startup on a copy with ibtr cut reads 40 at tt (shift 2.1 mV); tests/test_settle.py
   * - L3
     - Noise met only narrowly; OTA share too large
     - high
     - tail 40 uA in weak inversion (pair 96u/0.6u), sources and loads sized for it, no sense resistor across xp and xn
     - noise 169.3 to 154.6 uVrms at ss_hot; OTA share 119.1 to 98.3 uV (per-device .noise breakdown in the design notes, schematic); with the extracted core 154.9 uVrms at ss_hot and supply 434.9 uA at tt (CI run)
   * - L4
     - Headroom lost at the resistor-against-MOS crossings
     - high
     - vpc from a stage-2 replica diode and a low-density gap device, vnc from a self-cascode; no shift resistor
     - make margins at the five corners and seven crossings (doc/margins.md, schematic): each crossing within 1 mV of its corner for the groups the bias sets; the 50 mV rule stays open (signoff/pending, headroom_dr3, seven attempts in the design notes)
   * - L5
     - Nothing in CI measures the trim span
     - medium
     - span bench, locked trim_span row in signoff/abat_core.toml
     - span at the five corners 21.1 to 23.2 mV and at ss_bcs_cold 18.5 mV (CI run, extracted core); crossings 18.5 to 26.3 mV (design notes, "Crossings", extracted core)
   * - L6
     - Project words and fixed kit paths
     - low
     - project terms only; the kit through $PDK_ROOT
     - a search of the tree for fixed kit paths and for those words
   * - L7
     - Review table in the wrong place
     - low
     - doc/ holds the documents; this table is doc/design_review.rst
     - this file

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - D
     - failing case
     - severity
     - fix
     - shown by
   * - D1
     - The span holds only without mismatch: 4 of 30 dies under 16 mV at the cold fast-passive crossing
     - high
     - ibtr 2 to 2.4 uA (V_R 50 to 60 mV): the nominal span up 11 to 12% and the replica's relative spread down; the span over mismatch as a project row at ss_cold and the crossing
     - trim_span_mismatch (span bench, 30 fixed-seed samples at each corner): 20.05 mV worst at ss_cold, 17.54 mV at ss_bcs_cold (CI run, extracted core); every other row met at the five corners (CI run) and the crossings (design notes, "Crossings"); with all five blocks drawn and extracted, 20.36 and 17.78 mV (signoff run --release of 3ab9003, 2026-12-25, SIGNOFF PASS for the core's configuration)
   * - D2
     - DAC array drawn with less matching than its comments say
     - medium
     - a and b halves alternating in each column, the right column the left's order upside down, bits 0 and 1 in the two rows either side of the centre, dummies at the array's pitch sharing their cell's gate
     - layout/abat_core.tcl read against its comments; zero DRC errors, LVS match, extraction (CI run); trim_span, trim_span_mismatch and the offset rows on the redrawn core (CI run); design notes, "Layout of the core"
   * - D3
     - DNL and INL of the records are nominal sums, the code-63 gap left out
     - medium
     - each bit half's unit mismatch drawn in the model and moving only its own bit's step; the records give DNL and INL over 1000 draws and state the gap
     - tests/test_model.py (a half's shift changes its own bit and sign by -2 S dVth and nothing else); doc/records/trim_transfer.md; a transistor check at tt in the design notes, "DAC linearity with unit mismatch"
   * - D4
     - Span and noise decks may read a stale plot
     - medium
     - the noise deck voids a code whose analysis made no fresh plot of 141 points; the span is a command bench whose every point must make a new plot
     - a copy of the noise deck with its code-63 analysis broken reads 1e6, and a copy of the span bench's fixture on which no op can run leaves trim_span not measured (design notes, 49); tests/test_ngspice.py (a command that makes no new plot fails)
   * - D5
     - CMFB size reasons stale
     - low
     - comments say what the cells hold (28u/2u steered devices at 1.4:1, Cc 2.8 pF, 3.3 kohm)
     - cells/abat_cmfb.spice and cells/abat_stage1.spice read against the cells and their operating point at tt
   * - D6
     - .ci/run falls back to fixed machine folders
     - low
     - PDK_ROOT from the machine or a clear error; HOME falls back to a temporary folder
     - .ci/run read; a run with PDK_ROOT unset stops at once with "ci: PDK_ROOT is not set"
   * - D7
     - Every operating point a 20 us pseudo-transient: 6,665 CPU-seconds a CI run
     - high
     - later points by Newton from .nodeset seeds of a solved point, in place where only the sources' parameters change, each checked (rails, output CM) with the pseudo-transient as fallback; fallbacks printed
     - CPU time of .ci/run on clean clones, 8 cores, one after the other: e6c8a51 6,788 s, b3b74b7 3,194 s with the new rows; after the power-down mode, d913721 2,980 s against e6c8a51 6,734 s (pseudo-transient steps of up to 100 ns); with every block drawn and extracted, eec8718 3,256 s against e6c8a51 6,618 s (49.2%, steps of up to 200 ns); after the power-down mends, c3c8a4d 3,134 s against b4c5cda 2,987 s (4.9% over, steps of up to 400 ns, design notes 82 and 83); the seeded figures against the pseudo-transient's at tt and ss_cold (design notes, "Seeded operating points")


Review of the drawn blocks
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - E
     - failing case
     - severity
     - fix
     - shown by
   * - E1
     - Powered down, 1.15 uA at ff, 70 C, most of it from the inputs into the stage-2 sinks' leakage, which the avdd-only row did not see; a held differential input adds 0.9 uA through the network and the CMFB sense
     - high
     - idd_pd counts avdd, inp, inn and vocm at codes 0 and 127 with the inputs at the CM and +-0.4 V held, the iref pin apart; the stage-2 sinks' common source on a switch, the CMFB sense opened and cms pulled down when powered down; vpc's replica widened for the switch's 4%
     - powerdown bench at the five corners: 0.031 to 0.340 uA (signoff run --release of 4bb46d3, extracted blocks), 0.377 uA at most at the crossings; tests/test_powerdown.py (a 600 nA input current alone counted, the review's case, a current out of a pin as a magnitude); make margins of the mended cells (doc/margins.md); design notes, "The power-down mends"
   * - E2
     - The pending row cmrr_stretch called the network's ratio mismatch the cause, while the samples were never compared one by one
     - low
     - the rows cmrr_stretch and fb_sides_mismatch say "enough to account for" and that the samples are different draws
     - signoff/pending read against the design notes (note 65)
   * - E3
     - ABCD DCBA puts one side's ratio on the outer segments and the other's on the inner ones, so a quadratic gradient gives a systematic sides' difference
     - medium
     - waits for the network's redraw for the CMRR stretch row, where each side's Rin and Rf are to share their first and second moments
     - not fixed yet: the network is drawn as before (layout/abat_fb.tcl); the CMRR stretch row stays missed in signoff/pending
   * - E4
     - Stage 2's common-source devices drawn BAABBA in finger pairs (centroids 2/3 of a pitch apart) while the comments called them matched
     - low
     - the cell and its script call them interdigitated; in whole finger pairs, three a side over six places, no order puts both centroids together, so the drawing stays
     - cells/abat_stage2.spice and layout/abat_stage2.tcl read against each other
