* trimdac_tb: block bench of abat_trimdac (ABAT architecture, "The technique: a trim step
* that tracks gm1 (DR5)", abat_trimdac row of the blocks table, "Budgets").
*
* The DAC is loaded as stage 1 loads it: the fold nodes
* fa/fb are voltage sources at the fold level of the supply (0.78 / 0.88 / 1.0 V at avdd
* 1.08 / 1.2 / 1.32 V, following avdd) through which the injected current is measured;
* vtn from a diode-connected tail unit fed by an ideal 5 uA, vbp from a PMOS unit diode fed
* by an ideal 5 uA; 2 uA from avdd into ibtr; the trim pins at avss or avdd. A replica of
* stage 1's NMOS pair (w=96u l=0.6u ng=16 a side, tail 9 units on vtn, gates at 0.75 V,
* drains on their own fold-level sources) gives gm1 in the same run, and its tail node is
* the DAC's tail pin.
*
* Run with the kit's .spiceinit in the working folder and PDK_ROOT, PDK=ihp-sg13g2 set (its
* sourcepath finds the model libraries; the include below is relative to this file's folder):
*   ngspice -b path/to/benches/blocks/trimdac_tb.sp
* Other process corners are the same deck with the three .lib sections changed:
*   ss: mos_ss res_wcs cap_wcs        ff: mos_ff res_bcs cap_bcs
*   (sed -e s/mos_tt/mos_ss/g -e s/res_typ/res_wcs/g -e s/cap_typ/cap_wcs/g)
* Every result prints as `name = value`; the last line is `trimdac_tb = PASS` or FAIL.
* An operating point that does not converge, or whose internal nodes leave 0.05 V..avdd,
* fails the bench in the deck; the caller must also fail the run when ngspice's log holds
* "Transient op" (ngspice's silent fallback) or "Error".
*
* Figures (OTA-input step = I_lsb/gm1; buffer input = twice that):
*  per point of -10/27/70 C x 1.08/1.2/1.32 V: gm1, I_lsb and step on each side, bit
*  weights and the worst DNL from them (all from the difference fa - fb: the unselected
*  bits' halves go to both sides), difference at codes 0 and 64, change of the
*  common-mode draw (half the sum) from code 0 to full code on either side (bit 0's
*  unit, which dumps to avdd), supply current (into avdd, plus the 2 uA of ibtr),
*  DC current drawn from the xp/xn sources (the pair's gates);
*  spread of the step over V and T against the 27 C 1.2 V value;
*  all 128 codes at 27 C 1.2 V: I_lsb, full scale, DNL, INL (endpoint line);
*  full code at -10/27/70 C, 1.2 V: gate-line filter corner (ac from ibtr) and the trim
*  path's noise at the buffer input (2 i_n/gm1), 1 Hz..10 MHz, split white/flicker;
*  start-up at full code: avdd, ibtr and vtn ramp in 10 us; time at which the injected
*  current last leaves 1% and 10% of its final value (40 = never settled).

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/abat_trimdac.spice

.option method=gear reltol=1e-4

* ---- stand-ins outside the IP (ideal) ---------------------------------------------------
* supply: dc for the operating points, the ramp for the start-up transient
vavdd avdd 0 dc 1.2 pwl(0 0 10u 1.2 100u 1.2)
vavss avss 0 0
* vtn: diode-connected tail unit fed by 5 uA (ramped with avdd in the transient); its own
* noise is abat_bias's, so 1 F keeps it out of .noise (no effect on DC or the ac corner)
ivtn 0 vtn dc 5u pwl(0 0 10u 5u 100u 5u)
xmvtn vtn vtn avss avss sg13_lv_nmos w=4u l=3u
cvtn vtn 0 1
* vbp: PMOS unit diode fed by 5 uA, quiet in .noise like vtn; its own supply copy keeps
* its current out of the DAC's supply figure
bavddb avddb 0 v = v(avdd)
ivbp vbp 0 dc 5u pwl(0 0 10u 5u 100u 5u)
xmvbp vbp vbp avddb avddb sg13_lv_pmos w=10u l=4u
cvbp vbp 0 1
* reference current into ibtr (ac 1 for the filter corner)
iibtr avdd ibtr dc 2u ac 1 pwl(0 0 10u 2u 100u 2u)
* the OTA's input nodes at the virtual-ground level
vxp xp 0 0.75
vxn xn 0 0.75
* fold nodes: follow avdd (0.78 V at 1.08 V, 0.88 V at 1.2 V, 1.0 V at 1.32 V); the
* 0 V sources measure the injected current
bfa fam 0 v = max(0, 0.78 + (v(avdd) - 1.08)*0.9167)
bfb fbm 0 v = max(0, 0.78 + (v(avdd) - 1.08)*0.9167)
vfa fa fam 0
vfb fb fbm 0
* trim pins: avdd times a 0/1 control level
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0
bt0 trim0 0 v = v(avdd)*v(c0)
bt1 trim1 0 v = v(avdd)*v(c1)
bt2 trim2 0 v = v(avdd)*v(c2)
bt3 trim3 0 v = v(avdd)*v(c3)
bt4 trim4 0 v = v(avdd)*v(c4)
bt5 trim5 0 v = v(avdd)*v(c5)
bt6 trim6 0 v = v(avdd)*v(c6)

* ---- stage-1 pair replica for gm1 (drains on their own fold-level source) ---------------
xmpa pa xp tail avss sg13_lv_nmos w=96u l=0.6u ng=16
xmpb pa xn tail avss sg13_lv_nmos w=96u l=0.6u ng=16
xmtl tail vtn avss avss sg13_lv_nmos w=4u l=3u m=9
bpa pa 0 v = max(0, 0.78 + (v(avdd) - 1.08)*0.9167)

* ---- noise read-out: v(nout) = current drawn out of fa, 1 V/A ----------------------------
hnout nout 0 vfa -1

* pd at avss: active
xdut fa fb tail vbp vtn ibtr trim6 trim5 trim4 trim3 trim2 trim1 trim0 avss avdd avss
+ abat_trimdac

.control
set num_threads=1
* bit kk_ of the code cc_ (argument names unlike any vector's: ngspice substitutes a
* vector of the same name)
define bit(cc_, kk_) floor(cc_/2^kk_) - 2*floor(cc_/2^(kk_+1))
* Newton from the deck's start point found a false operating point at one code at
* ss 27 C 1.08 V (gate line at -7e13 V, accepted without a message): go straight to gmin
* stepping, and reject any point whose internal nodes leave 0.05 V..avdd.
option noopiter
echo "process = mos_tt res_typ cap_typ"
set proc = mos_tt
set nfail = 0
set nover = 0

* ================= corners of temperature and supply ==================================
let s_ref = 0
let s_min = 1e9
let s_max = -1e9
foreach t -10 27 70
  foreach vd 1.08 1.2 1.32
    option temp=$t
    let vdd = $vd
    alter vavdd dc = $&vdd
    set tag = t{$t}_v{$vd}
    foreach code 0 64 63 127 65 66 68 72 80 96
      let b0 = bit($code, 0)
      let b1 = bit($code, 1)
      let b2 = bit($code, 2)
      let b3 = bit($code, 3)
      let b4 = bit($code, 4)
      let b5 = bit($code, 5)
      let b6 = bit($code, 6)
      alter vc0 dc = $&b0
      alter vc1 dc = $&b1
      alter vc2 dc = $&b2
      alter vc3 dc = $&b3
      alter vc4 dc = $&b4
      alter vc5 dc = $&b5
      alter vc6 dc = $&b6
      set before = $curplot
      op
      strcmp same $curplot $before
      let okv = 1
      if $same ne 0
        let lo = min(min(min(v(xdut.ng), v(xdut.x)), min(v(xdut.d1), v(xdut.d2))), min(min(v(xdut.g2), v(xdut.ts)), min(v(xdut.q), v(xdut.sum))))
        let hi = max(max(max(v(xdut.ng), v(xdut.x)), max(v(xdut.d1), v(xdut.d2))), max(max(v(xdut.g1), v(xdut.ts)), max(v(xdut.q), v(xdut.sum))))
        if lo < 0.05
          let okv = 0
        end
        if hi > vdd
          let okv = 0
        end
      end
      if $same eq 0 or okv eq 0
        echo "op_failed = $tag code $code"
        let nf = $nfail + 1
        set nfail = "$&nf"
        set ifa_$code = 0
        set ifb_$code = 0
        set isum_$code = 0
      else
        * the code's current is the difference of the two sides (the unselected bits'
        * halves go to both); the sum is the common-mode draw
        let ia = -i(vfa) + i(vfb)
        let ib = -i(vfb) + i(vfa)
        let isum = -i(vfa) - i(vfb)
        set ifa_$code = "$&ia"
        set ifb_$code = "$&ib"
        set isum_$code = "$&isum"
        if $code eq 127
          let gm = @n.xmpa.nsg13_lv_nmos[gm]
          set gm1 = "$&gm"
          let idd = -i(vavdd) + 2e-6
          set idd127 = "$&idd"
          let ixp = i(vxp)
          set ixp127 = "$&ixp"
          let ixn = i(vxn)
          set ixn127 = "$&ixn"
        end
        if $code eq 0
          let idd = -i(vavdd) + 2e-6
          set idd0 = "$&idd"
        end
      end
      destroy all
    end
    * --- figures of this point ---
    let ilsb_a = ($ifa_127 - $ifa_64)/63
    let ilsb_b = ($ifb_63 - $ifb_0)/63
    let step_a = 1e6*ilsb_a/$gm1
    let step_b = 1e6*ilsb_b/$gm1
    let w0 = ($ifa_65 - $ifa_64)/ilsb_a
    let w1 = ($ifa_66 - $ifa_64)/ilsb_a
    let w2 = ($ifa_68 - $ifa_64)/ilsb_a
    let w3 = ($ifa_72 - $ifa_64)/ilsb_a
    let w4 = ($ifa_80 - $ifa_64)/ilsb_a
    let w5 = ($ifa_96 - $ifa_64)/ilsb_a
    * worst DNL over all 63 transitions, from the bit weights (superposition)
    let dnl = 0
    let k = 1
    while k < 64
      let ik = bit(k, 0)*w0 + bit(k, 1)*w1 + bit(k, 2)*w2 + bit(k, 3)*w3 + bit(k, 4)*w4 + bit(k, 5)*w5
      let im = bit((k - 1), 0)*w0 + bit((k - 1), 1)*w1 + bit((k - 1), 2)*w2 + bit((k - 1), 3)*w3 + bit((k - 1), 4)*w4 + bit((k - 1), 5)*w5
      let d = abs(ik - im - 1)
      if d > dnl
        let dnl = d
      end
      let k = k + 1
    end
    let gm1_us = $gm1*1e6
    let ilsb_a_na = ilsb_a*1e9
    let ilsb_b_na = ilsb_b*1e9
    let leak_pa = 1e12*max(max(abs($ifa_0), abs($ifb_0)), max(abs($ifa_64), abs($ifb_64)))
    let cm_na = 1e9*max(abs($isum_127 - $isum_0), abs($isum_63 - $isum_0))/2
    let idd_ua = 1e6*max($idd0, $idd127)
    let ixpxn_na = 1e9*max(abs($ixp127), abs($ixn127))
    echo "gm1_us_$tag = $&gm1_us"
    echo "ilsb_fa_na_$tag = $&ilsb_a_na"
    echo "ilsb_fb_na_$tag = $&ilsb_b_na"
    echo "step_fa_uv_$tag = $&step_a"
    echo "step_fb_uv_$tag = $&step_b"
    echo "bits_lsb_$tag = $&w0 $&w1 $&w2 $&w3 $&w4 $&w5"
    echo "dnl_max_lsb_$tag = $&dnl"
    echo "leak_code0_64_pa_$tag = $&leak_pa"
    echo "cm_change_code0_to_full_na_$tag = $&cm_na"
    echo "idd_ua_$tag = $&idd_ua"
    echo "ixp_ixn_dc_na_$tag = $&ixpxn_na"
    if $t eq 27
      if $vd eq 1.2
        let s_ref = step_a
      end
    end
    let s_min = min(s_min, min(step_a, step_b))
    let s_max = max(s_max, max(step_a, step_b))
    if dnl > 0.5
      echo "fail_dnl = $tag"
      let nf = $nfail + 1
      set nfail = "$&nf"
    end
    if ilsb_a_na < 10
      echo "fail_no_current = $tag"
      let nf = $nfail + 1
      set nfail = "$&nf"
    end
    * block budgets: step within 10% of 127 uV (every corner), supply <= 20 uA,
    * codes 0 and 64 inject under 1 nA
    let dev = abs(min(step_a, step_b)/127 - 1)
    let dev = max(dev, abs(max(step_a, step_b)/127 - 1))
    if dev > 0.1
      echo "over_budget = step $tag"
      let no = $nover + 1
      set nover = "$&no"
    end
    if idd_ua > 20
      echo "over_budget = supply $tag"
      let no = $nover + 1
      set nover = "$&no"
    end
    if leak_pa > 1000
      echo "over_budget = leakage $tag"
      let no = $nover + 1
      set nover = "$&no"
    end
  end
end
let track_lo_pct = 100*(s_min/s_ref - 1)
let track_hi_pct = 100*(s_max/s_ref - 1)
let dev_lo_pct = 100*(s_min/127 - 1)
let dev_hi_pct = 100*(s_max/127 - 1)
echo "step_ref_uv_t27_v1.2 = $&s_ref"
echo "step_vt_spread_pct = $&track_lo_pct $&track_hi_pct"
echo "step_vs_127uv_pct = $&dev_lo_pct $&dev_hi_pct"
* +-5% over V and T is the budget at tt
if $proc eq mos_tt
  if track_lo_pct < -5
    echo "over_budget = V/T tracking below -5%"
    let no = $nover + 1
    set nover = "$&no"
  end
  if track_hi_pct > 5
    echo "over_budget = V/T tracking above +5%"
    let no = $nover + 1
    set nover = "$&no"
  end
end

* ================= all 128 codes at 27 C, 1.2 V ========================================
option temp=27
let vdd = 1.2
alter vavdd dc = 1.2
let ia_all = vector(64)
let ib_all = vector(64)
let k = 0
while k < 128
  let b0 = bit(k, 0)
  let b1 = bit(k, 1)
  let b2 = bit(k, 2)
  let b3 = bit(k, 3)
  let b4 = bit(k, 4)
  let b5 = bit(k, 5)
  let b6 = bit(k, 6)
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  alter vc4 dc = $&b4
  alter vc5 dc = $&b5
  alter vc6 dc = $&b6
  set before = $curplot
  op
  strcmp same $curplot $before
  let okv = 1
  if $same ne 0
    let lo = min(min(min(v(xdut.ng), v(xdut.x)), min(v(xdut.d1), v(xdut.d2))), min(min(v(xdut.g2), v(xdut.ts)), min(v(xdut.q), v(xdut.sum))))
    let hi = max(max(max(v(xdut.ng), v(xdut.x)), max(v(xdut.d1), v(xdut.d2))), max(max(v(xdut.g1), v(xdut.ts)), max(v(xdut.q), v(xdut.sum))))
    if lo < 0.05
      let okv = 0
    end
    if hi > vdd
      let okv = 0
    end
  end
  if $same eq 0 or okv eq 0
    echo "op_failed = sweep code $&k"
    let nf = $nfail + 1
    set nfail = "$&nf"
    set cura = 0
    set curb = 0
  else
    let ia = -i(vfa) + i(vfb)
    let ib = -i(vfb) + i(vfa)
    set cura = "$&ia"
    set curb = "$&ib"
  end
  destroy all
  let m = k - 64*floor(k/64)
  if k < 64
    let ib_all[m] = $curb
  else
    let ia_all[m] = $cura
  end
  let k = k + 1
end
* DNL and INL (endpoint line) on each side
let la = (ia_all[63] - ia_all[0])/63
let lb = (ib_all[63] - ib_all[0])/63
let dnl_a = 0
let dnl_b = 0
let inl_a = 0
let inl_b = 0
let k = 1
while k < 64
  let da = abs((ia_all[k] - ia_all[k-1])/la - 1)
  let db = abs((ib_all[k] - ib_all[k-1])/lb - 1)
  let ea = abs((ia_all[k] - ia_all[0])/la - k)
  let eb = abs((ib_all[k] - ib_all[0])/lb - k)
  let dnl_a = max(dnl_a, da)
  let dnl_b = max(dnl_b, db)
  let inl_a = max(inl_a, ea)
  let inl_b = max(inl_b, eb)
  let k = k + 1
end
let la_na = la*1e9
let lb_na = lb*1e9
let fs_a = ia_all[63]*1e6
let fs_b = ib_all[63]*1e6
let z0 = ib_all[0]*1e12
let z64 = ia_all[0]*1e12
echo "sweep_ilsb_na_fa_fb = $&la_na $&lb_na"
echo "sweep_full_scale_ua_fa_fb = $&fs_a $&fs_b"
echo "sweep_dnl_max_lsb_fa_fb = $&dnl_a $&dnl_b"
echo "sweep_inl_max_lsb_fa_fb = $&inl_a $&inl_b"
echo "sweep_code0_code64_pa = $&z0 $&z64"
if dnl_a > 0.5 or dnl_b > 0.5
  echo "fail_dnl = sweep"
  let nf = $nfail + 1
  set nfail = "$&nf"
end

* ================= full code (127) at 1.2 V: filter corner and noise ===================
alter vc0 dc = 1
alter vc1 dc = 1
alter vc2 dc = 1
alter vc3 dc = 1
alter vc4 dc = 1
alter vc5 dc = 1
alter vc6 dc = 1
foreach t -10 27 70
  option temp=$t
  set before = $curplot
  op
  strcmp same $curplot $before
  let okv = 1
  if $same ne 0
    let lo = min(min(min(v(xdut.ng), v(xdut.x)), min(v(xdut.d1), v(xdut.d2))), min(min(v(xdut.g2), v(xdut.ts)), min(v(xdut.q), v(xdut.sum))))
    let hi = max(max(max(v(xdut.ng), v(xdut.x)), max(v(xdut.d1), v(xdut.d2))), max(max(v(xdut.g1), v(xdut.ts)), max(v(xdut.q), v(xdut.sum))))
    if lo < 0.05
      let okv = 0
    end
    if hi > vdd
      let okv = 0
    end
  end
  if $same eq 0 or okv eq 0
    echo "op_failed = full code t$t"
    let nf = $nfail + 1
    set nfail = "$&nf"
    set gm1 = 1
  else
    let gm = @n.xmpa.nsg13_lv_nmos[gm]
    set gm1 = "$&gm"
  end
  destroy all
  ac dec 20 100 100meg
  let h = abs(v(nout))
  let h0 = h[0]
  let f3db = 0
  meas ac f3db when h=0.70711*h0 fall=1
  let f3db_khz = f3db/1e3
  echo "filter_corner_khz_t$t = $&f3db_khz"
  set f3db = "$&f3db"
  destroy all
  noise v(nout) iibtr dec 20 1 10meg
  setplot noise1
  * buffer-input referred: the OTA input sees i_n/gm1, the network doubles it
  let vn = onoise_spectrum*2/$gm1
  * index = 20 log10(f): 1 Hz, 10 Hz, 100 Hz, 1 kHz, 10 kHz, 100 kHz
  let nd_1 = vn[0]*1e9
  let nd_10 = vn[20]*1e9
  let nd_100 = vn[40]*1e9
  let nd_1k = vn[60]*1e9
  let nd_10k = vn[80]*1e9
  let nd_100k = vn[100]*1e9
  echo "noise_nv_rthz_1_10_100_1k_10k_100k_hz_t$t = $&nd_1 $&nd_10 $&nd_100 $&nd_1k $&nd_10k $&nd_100k"
  let vn2 = vn*vn
  let tot = sqrt(integ(vn2))
  let tot_uv = tot[length(tot)-1]*1e6
  echo "noise_integrated_1hz_10mhz_uv_t$t = $&tot_uv"
  * split (estimate): S(f) = S_w + A/f below the filter corner, fitted at 1 Hz and 10 Hz;
  * white part = S_w times the one-pole noise bandwidth (pi/2) f3db; flicker = the rest
  let s1 = vn[0]*vn[0]
  let s10 = vn[20]*vn[20]
  let afl = (s1 - s10)*10/9
  let sw = s1 - afl
  let white_uv = 1e6*sqrt(sw*1.5708*$f3db)
  let flick_uv = sqrt(tot_uv*tot_uv - white_uv*white_uv)
  let sw_nv = 1e9*sqrt(sw)
  let eq_nv = 1e3*white_uv/sqrt(1e7)
  echo "noise_white_lf_nv_rthz_t$t = $&sw_nv"
  echo "noise_white_integrated_uv_t$t = $&white_uv"
  echo "noise_white_flat_equivalent_nv_t$t = $&eq_nv"
  echo "noise_flicker_integrated_uv_t$t = $&flick_uv"
  if flick_uv > 20
    echo "over_budget = flicker above 20 uV t$t"
    let no = $nover + 1
    set nover = "$&no"
  end
  if eq_nv > 10
    echo "over_budget = white flat-equivalent above 10 nV/rtHz t$t"
    let no = $nover + 1
    set nover = "$&no"
  end
  if $f3db < 50e3
    echo "fail_filter = corner below 50 kHz t$t"
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
  destroy all
end

* ================= start-up at full code, 27 C: ramp 0 -> 1.2 V in 10 us ===============
option temp=27
* the 1 F on vtn is for .noise only: a ramped vtn must be free to move
alter cvtn c = 1e-15
tran 20n 40u uic
let ifa_t = -i(vfa)
let ifin = ifa_t[length(ifa_t)-1]
let err = abs(ifa_t - ifin)/ifin
* a failed measure keeps its value: preset 40 us, so "never settled" reads 40
let tset = 40e-6
meas tran tset when err=0.01 cross=LAST
let tset10 = 40e-6
meas tran tset10 when err=0.1 cross=LAST
let tset_us = tset*1e6
let tset10_us = tset10*1e6
let after10_us = tset10_us - 10
let ifin_ua = ifin*1e6
echo "startup_final_current_ua = $&ifin_ua"
echo "startup_settle_1pct_us = $&tset_us"
echo "startup_settle_10pct_us = $&tset10_us"
* the architecture's start-up row: within 10% of the settled value, <= 5 us after the ramp
if after10_us > 5
  echo "over_budget = start-up (10%) slower than 5 us after the ramp"
  let no = $nover + 1
  set nover = "$&no"
end

echo "failures = $nfail"
echo "over_budget_count = $nover"
if $nfail eq 0
  if $nover eq 0
    echo "trimdac_tb = PASS"
  else
    echo "trimdac_tb = FAIL"
  end
else
  echo "trimdac_tb = FAIL"
end
.endc
.end
