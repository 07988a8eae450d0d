* ABAT function bench (architecture: Measurement definitions, function; review of the first circuit, L1)
* The main function: a 1 MS/s sequence of differential input levels through the balun source
* (1 ns edges): -0.4 V settled, then +0.4, -0.4, +0.2, -0.05, +0.05, -0.2, -0.4, +0.4 V, one a
* microsecond: +-0.4, +-0.2 and +-0.05 V, both directions, a full-scale swing each way.
* Each edge's error = differential output at the load caps 250 ns after the edge starts
* (the converter's sampling instant) minus its value 990 ns after it; err_uv = the largest
* magnitude, in uV. err_uv reads 1e6 when a settled level is more than 1% off -(input at
* the pins inp, inn) or the output common mode more than 20 mV off the vocm pin.
.include fixture.sp
.include cells.inc
* balun: sp = 0.9 + vd/2, sn = 0.9 - vd/2; the pwl pairs spell out the list above (a level
* change at 0.5 us + k us with a 1 ns edge); edit both lines together.
vsp sp 0 pwl(0u 0.7 0.5u 0.7 0.501u 1.1 1.5u 1.1 1.501u 0.7 2.5u 0.7 2.501u 1 3.5u 1 3.501u 0.875 4.5u 0.875 4.501u 0.925 5.5u 0.925 5.501u 0.8 6.5u 0.8 6.501u 0.7 7.5u 0.7 7.501u 1.1)
vsn sn 0 pwl(0u 1.1 0.5u 1.1 0.501u 0.7 1.5u 0.7 1.501u 1.1 2.5u 1.1 2.501u 0.8 3.5u 0.8 3.501u 0.925 4.5u 0.925 4.501u 0.875 5.5u 0.875 5.501u 1 6.5u 1 6.501u 1.1 7.5u 1.1 7.501u 0.7)
.control
* one thread a run, as in signoff's start-up file, so that a plain ngspice run of this deck
* does not spread the device models over threads (more CPU time for the same figures)
set num_threads=1
save time v(inp) v(inn) v(lp) v(ln) v(vocm)
* steps of at most 2 ns: the pwl's breakpoints hold the edges, and 0.5 ns gave the same
* err_uv, gain and CM figures at tt and ss_hot for three times the CPU time
tran 0.2n 8.5u 0 2n
let vd = v(lp) - v(ln)
let vpins = v(inp) - v(inn)
let vcm_error = (v(lp) + v(ln)) / 2 - v(vocm)

* sampled and settled values of each edge
* Each measure is preset to 1e30 because a failed one keeps its old value: a level that
* was not measured then fails the checks below.
let sampled = vector(8)
let settled = vector(8)
let pins = vector(8)
let cm_error = vector(8)
let k = 0
repeat 8
  let t_sample = 0.75u + k * 1u
  let t_settled = 1.49u + k * 1u
  let sample_v = 1e30
  let settled_v = 1e30
  let pins_v = 1e30
  let cm_v = 1e30
  meas tran sample_v find vd at=$&t_sample
  meas tran settled_v find vd at=$&t_settled
  meas tran pins_v find vpins at=$&t_settled
  meas tran cm_v find vcm_error at=$&t_settled
  let sampled[k] = sample_v
  let settled[k] = settled_v
  let pins[k] = pins_v
  let cm_error[k] = cm_v
  let k = k + 1
end

* sampling-instant error
let err_v = vecmax(abs(sampled - settled))
let err_uv = err_v * 1e6

* the settled levels must be the buffer's
let gain_miss_pct = vecmax(abs(settled + pins) / abs(pins)) * 100
let cm_miss_mv = vecmax(abs(cm_error)) * 1e3
let sampled_err_uv = err_uv
if gain_miss_pct > 1
  let err_uv = 1e6
end
if cm_miss_mv > 20
  let err_uv = 1e6
end
print sampled_err_uv gain_miss_pct cm_miss_mv
print err_uv
.endc
.end
