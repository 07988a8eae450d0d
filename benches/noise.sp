* ABAT noise bench (architecture: Measurement definitions, noise; DR2, DR11)
* .noise of v(outp,outn) against the balun source vin (an ideal, noiseless balun drives sp
* and sn antiphase about 0.9 V), 1 Hz to 10 MHz, 20 points a decade, at trim codes 0, 63
* and 127. ngspice's inoise_total is already in Vrms (DR2). Prints each code's integrated
* input-referred noise and vn_uvrms, the largest. No KLU (it breaks .noise). A code whose
* analysis made no fresh pair of plots, or a spectrum short of its 141 points, reads 1e6
* (review of the drawn core, D4).
.include fixture.sp
.include cells.inc
vin vd 0 dc 0 ac 1
vcmi cmi 0 0.9
esp sp cmi vd 0 0.5
esn sn cmi vd 0 -0.5
.control
* one thread a run, as in signoff's start-up file, so that a plain ngspice run of this deck
* does not spread the device models over threads (more CPU time for the same figures)
set num_threads=1
let vn_uv = vector(3)
let k = 0
set last = $curplot
foreach code 0 63 127
  if $code = 63
    * magnitude 63, sign 0
    alterparam b0=1
    alterparam b1=1
    alterparam b2=1
    alterparam b3=1
    alterparam b4=1
    alterparam b5=1
    reset
  end
  if $code = 127
    * magnitude 63, sign 1
    alterparam b6=1
    reset
  end
  noise v(outp,outn) vin dec 20 1 10meg

  * this analysis's own plots
  * A noise analysis that fails leaves the last plot current, and a cut sweep makes a
  * single plot, so inoise_total would repeat the code before. The totals must be a new
  * plot and the spectrum the plot just before it, newer than the last code's.
  set totals = $curplot
  set spectrum = $last
  set previous = $last
  foreach plot $plots
    strcmp same $plot $totals
    if $same = 0
      set spectrum = $previous
    end
    set previous = $plot
  end
  let points = 0
  let total_v = 1
  strcmp stale $totals $last
  strcmp stale_spectrum $spectrum $last
  if $stale <> 0
    if $stale_spectrum <> 0
      let points = length({$spectrum}.inoise_spectrum)
      let total_v = {$totals}.inoise_total
    end
  end
  if points < 141
    echo noise: code $code made no fresh spectrum of 141 points and reads 1e6
    let total_v = 1
  end
  if $code = 0
    if points >= 141
      * the input-referred density at code 0, for the datasheet's curve
      wrdata noise_c0.txt {$spectrum}.inoise_spectrum
    end
  end
  let const.vn_uv[k] = total_v * 1e6
  set last = $totals
  let k = k + 1
end

let vn_c0_uvrms = const.vn_uv[0]
let vn_c63_uvrms = const.vn_uv[1]
let vn_c127_uvrms = const.vn_uv[2]
let vn_uvrms = vecmax(const.vn_uv)
print vn_c0_uvrms vn_c63_uvrms vn_c127_uvrms vn_uvrms
.endc
.end
