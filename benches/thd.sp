* ABAT thd bench (architecture: Measurement definitions, thd)
* A 0.8 Vpp differential sine at 100 kHz about 0.9 V from the balun source, code 0. The
* buffer settles for 2 us, then two coherent periods follow; post script benches/thd_post.py
* takes harmonics 2 to 5 of v(lp) - v(ln) over the record's last two periods from thd.raw.
.include fixture.sp
.include cells.inc

* balun: 0.2 V amplitude a side, antiphase
vsp sp 0 sin(0.9 0.2 100k)
vsn sn 0 sin(0.9 -0.2 100k)

.control
* one thread a run, as in signoff's start-up file, so that a plain ngspice run of this deck
* does not spread the device models over threads (more CPU time for the same figures)
set num_threads=1
save time v(sp) v(sn) v(lp) v(ln)
* steps of at most 10 ns: at 5 and 2.5 ns no harmonic moved by more than -170 dB of the
* fundamental (tt), and the record ends at 22 us exactly, as the post script's window needs
tran 10n 22u 0 10n
let vsource = v(sp) - v(sn)
let vout = v(lp) - v(ln)
write thd.raw vsource vout
.endc
.end
