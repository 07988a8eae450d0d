* ABAT span bench (architecture: Measurement definitions, span; review of the first circuit, L5)
* DC operating points of the whole buffer with the inputs at 0.9 V at trim codes 0, 63 (sign 0)
* and 127 (sign 1), and the DC gain at code 0 from +-0.1 V differential at the source, taken
* at the pins inp, inn. Each code's shift from code 0 is referred to the buffer input by the
* gain's magnitude. span_mv is the smaller of the two shifts, step_pos_uv and step_neg_uv
* each sign's shift over its 63 steps. The span reads 0 when an operating point is not the
* buffer's: output common mode more than 20 mV off the vocm pin, or a gain not -1 within 10%.
.include fixture.sp
.include cells.inc
.param vid=0
vsp sp 0 {0.9+vid/2}
vsn sn 0 {0.9-vid/2}
.control
save v(inp) v(inn) v(lp) v(ln) v(vocm)

* code 0
op
set plot_c0 = $curplot

* gain at code 0
alterparam vid=0.1
reset
op
set plot_gain_pos = $curplot
alterparam vid=-0.1
reset
op
set plot_gain_neg = $curplot

* code 63: magnitude 63, sign 0
alterparam vid=0
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=1
reset
op
set plot_c63 = $curplot

* code 127: magnitude 63, sign 1
alterparam b6=1
reset
op
set plot_c127 = $curplot

* shifts at the buffer input
* Each point is read from its own op plot, at full precision: a value passed on through a
* string would keep six digits.
let out_c0 = {$plot_c0}.v(lp) - {$plot_c0}.v(ln)
let out_c63 = {$plot_c63}.v(lp) - {$plot_c63}.v(ln)
let out_c127 = {$plot_c127}.v(lp) - {$plot_c127}.v(ln)
let out_swing = {$plot_gain_pos}.v(lp) - {$plot_gain_pos}.v(ln) - {$plot_gain_neg}.v(lp) + {$plot_gain_neg}.v(ln)
let pins_swing = {$plot_gain_pos}.v(inp) - {$plot_gain_pos}.v(inn) - {$plot_gain_neg}.v(inp) + {$plot_gain_neg}.v(inn)
let gain = out_swing / pins_swing
let shift_c63_mv = (out_c63 - out_c0) / abs(gain) * 1e3
let shift_c127_mv = (out_c127 - out_c0) / abs(gain) * 1e3
let span_pos_mv = abs(shift_c63_mv)
let span_neg_mv = abs(shift_c127_mv)
let span_mv = span_pos_mv
if span_neg_mv < span_mv
  let span_mv = span_neg_mv
end
let step_pos_uv = span_pos_mv * 1e3 / 63
let step_neg_uv = span_neg_mv * 1e3 / 63

* the operating points must be the buffer's
let cm_miss_mv = 0
foreach point $plot_c0 $plot_gain_pos $plot_gain_neg $plot_c63 $plot_c127
  let cm_error_mv = abs(({$point}.v(lp) + {$point}.v(ln)) / 2 - {$point}.v(vocm)) * 1e3
  if cm_error_mv > cm_miss_mv
    let cm_miss_mv = cm_error_mv
  end
end
if cm_miss_mv > 20
  echo span: an output common mode is more than 20 mV off vocm, so the span reads 0
  let span_mv = 0
end
if abs(gain + 1) > 0.1
  echo span: the DC gain is not -1 within 10%, so the span reads 0
  let span_mv = 0
end
print gain cm_miss_mv shift_c63_mv shift_c127_mv step_pos_uv step_neg_uv
print span_mv
.endc
.end
