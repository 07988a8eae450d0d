Design review table
===================

Each finding of the reviews of ABAT, its severity, the fix and the run or test that shows it.
Runs are of 2026-12-24. "CI run" is `.ci/run` on a clean clone of 2792d9a: every row with the drawn core
extracted and the other blocks as schematics ("extracted core").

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
     - stab bench: pm_dm 68.6 to 73.8 deg, pm_cm 62.0 to 74.6 deg at the five corners (CI run, extracted core)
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
     - span bench on the whole buffer, 19.1 to 20.8 mV at the five corners (CI run, extracted core)
   * - 6
     - Start-up at code 0 cannot see a dead trim reference
     - medium
     - start-up at codes 0 and 127, 40 us, unsettled reads 40
     - startup bench; tests/test_settle.py
   * - 7
     - Model agreement vacuous; stale op in the search
     - high
     - every op fresh and converged; device map by nets
     - tester tests (tests/test_trim.py, tests/test_ngspice.py); the model bench's device finder and checks (tests/test_model_bench.py); model_agreement 132 to 188 uV against 300 at the five corners (CI run, extracted core) and 137 to 191 uV at the eight supply and temperature points at tt (make box, extracted core); design notes, agreement attempts 1 and 2
   * - 8
     - @m[vdsat] voids runs; quiescent point misses swing ends
     - medium
     - margins only with --schematic at 0.4, 0.6 and 0.8 V per side
     - make margins
   * - 9
     - Full-scale step starves the cascode
     - high
     - I_P = 58 uA >= 1.2 (I_T + 63 I_lsb) = 1.2 (40 + 6); sinks 115 uA = 1.25 x 92 uA
     - step bench prints fold_min_v and o1_min_v at every corner
   * - 10
     - Settling budget misread tau and the input pole
     - high
     - w_u = gm1/(2 Cc) >= 2 pi 10 MHz at ss_hot, PM >= 65 deg
     - step at ss_hot 111.9 ns, pm_dm 73.8 deg there (CI run, extracted core)
   * - 11
     - Noise shares do not add up
     - high
     - R 16 kohm, gm1 raised, OTA share cut
     - noise bench: 154.6 uVrms worst (ss_hot, CI run, extracted core); breakdown in the design notes
   * - 12
     - Stage 2 at 2 x 60 uA
     - medium
     - stage 2 at 2 x 115 uA
     - ac a0_db 70.7 dB worst at ff_hot (CI run, extracted core)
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
     - startup_late_inputs row: 2.48 us worst at ss_cold (CI run, extracted core)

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
     - noise 169.3 to 154.6 uVrms at ss_hot; OTA share 119.1 to 98.3 uV (per-device .noise breakdown in the design notes, schematic); with the extracted core 154.6 uVrms and supply 433.1 uA at tt (CI run)
   * - L4
     - Headroom lost at the resistor-against-MOS crossings
     - high
     - vpc from a stage-2 replica diode and a low-density gap device, vnc from a self-cascode; no shift resistor
     - make margins at the five corners and seven crossings (doc/margins.md, schematic): each crossing within 1 mV of its corner for the groups the bias sets; the 50 mV rule stays open (signoff/pending, headroom_dr3, seven attempts in the design notes)
   * - L5
     - Nothing in CI measures the trim span
     - medium
     - span bench, locked trim_span row in signoff/abat_core.toml
     - span at the five corners 19.1 to 20.8 mV (CI run, extracted core); crossings 16.6 to 23.8 mV (design notes, extracted core)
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
