* abat_fb bench: each side's Rf/Rin and the two sides' difference
* The pins sit where the buffer holds them at +0.4 V differential in: inputs 1.1 and
* 0.7 V, outputs 0.4 and 0.8 V; the virtual grounds float. Rf/Rin = (xp - outp)/(inp - xp).
.include ../../cells/abat_fb.spice

vavss avss 0 0
vinp inp 0 1.1
vinn inn 0 0.7
voutp outp 0 0.4
voutn outn 0 0.8
xdut inp inn outp outn xp xn avss abat_fb

.control
set num_threads=1
op
let ratio_p = (v(xp) - v(outp)) / (v(inp) - v(xp))
let ratio_n = (v(outn) - v(xn)) / (v(xn) - v(inn))
let ratio_error_pct = 100 * abs(ratio_p - 1)
if abs(ratio_n - 1) > abs(ratio_p - 1)
  let ratio_error_pct = 100 * abs(ratio_n - 1)
end
let side_diff_pct = 100 * abs(ratio_p - ratio_n)
print ratio_p ratio_n ratio_error_pct side_diff_pct
.endc
.end
