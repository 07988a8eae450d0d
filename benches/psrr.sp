* ABAT psrr and cmrr bench (architecture: Measurement definitions, psrr, cmrr)
* Small-signal ac, 10 Hz to 10 MHz, 20 points a decade, code 0: (a) 1 V on avdd, the
* differential output at the load capacitors and their common mode per volt of avdd; (b) 1 V
* on the input common mode (both balun sources in phase), the differential output per volt.
* Rejections print in positive dB, 20 log10 of 1 over |output per volt|, the buffer's own
* gain being -1: psrr_* (differential output), psrr_cm_* (output common mode) and cmrr_*.
* The curves go to psrr.txt, psrr_cm.txt and cmrr.txt (frequency, |output per volt|).
.include fixture.sp
.include cells.inc
vsp sp 0 dc 0.9 ac 0
vsn sn 0 dc 0.9 ac 0

.control
* one thread a run, as in signoff's start-up file, so that a plain ngspice run of this deck
* does not spread the device models over threads (more CPU time for the same figures)
set num_threads=1
save v(lp) v(ln)

* avdd
* Only the fixture's supply source gets an ac magnitude: its pwl keeps the dc level.
alter vavdd acmag = 1
ac dec 20 10 10meg
let dm = mag(v(lp) - v(ln))
let cm = mag((v(lp) + v(ln)) / 2)
wrdata psrr.txt dm
wrdata psrr_cm.txt cm

* Each gain is preset to 1 (a 0 dB rejection, failing) because a failed measure keeps its
* old value. Without mismatch the gains are nulls near zero: each is floored at 1e-9, so
* that a rejection reads at most 180 dB and never infinite or NaN.
let gain_floor = 1e-9
let dm_1k = 1
let dm_1m = 1
let cm_1k = 1
let cm_1m = 1
meas ac dm_1k find dm at=1k
meas ac dm_1m find dm at=1meg
meas ac cm_1k find cm at=1k
meas ac cm_1m find cm at=1meg
foreach gain dm_1k dm_1m cm_1k cm_1m
  if $gain < gain_floor
    let $gain = gain_floor
  end
end
let psrr_1k_db = -db(dm_1k)
let psrr_1m_db = -db(dm_1m)
let psrr_cm_1k_db = -db(cm_1k)
let psrr_cm_1m_db = -db(cm_1m)
print psrr_1k_db psrr_1m_db psrr_cm_1k_db psrr_cm_1m_db

* input common mode
alter vavdd acmag = 0
alter vsp acmag = 1
alter vsn acmag = 1
ac dec 20 10 10meg
let dm = mag(v(lp) - v(ln))
wrdata cmrr.txt dm
let gain_floor = 1e-9
let dm_1k = 1
let dm_1m = 1
meas ac dm_1k find dm at=1k
meas ac dm_1m find dm at=1meg
foreach gain dm_1k dm_1m
  if $gain < gain_floor
    let $gain = gain_floor
  end
end
let cmrr_1k_db = -db(dm_1k)
let cmrr_1m_db = -db(dm_1m)
print cmrr_1k_db cmrr_1m_db
.endc
.end
