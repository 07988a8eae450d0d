* ABAT noise bench (architecture: Measurement definitions, noise; DR2, DR11)
* .noise of v(outp,outn) against the balun source vin (an ideal, noiseless balun drives sp
* and sn antiphase about 0.9 V), 1 Hz to 10 MHz, 20 points a decade, at trim codes 0, 63
* and 127. ngspice's inoise_total is already in Vrms (DR2). Prints each code's integrated
* input-referred noise and vn_uvrms, the largest. No KLU (it breaks .noise).
.include fixture.sp
.include cells.inc
vin vd 0 dc 0 ac 1
vcmi cmi 0 0.9
esp sp cmi vd 0 0.5
esn sn cmi vd 0 -0.5
.control
* code 0
noise v(outp,outn) vin dec 20 1 10meg
let vn = inoise_total * 1e6
set vn0 = "$&vn"
* the input-referred density at code 0, for the datasheet's curve
wrdata noise_c0.txt noise1.inoise_spectrum
* code 63: magnitude 63, sign 0
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=1
reset
noise v(outp,outn) vin dec 20 1 10meg
let vn = inoise_total * 1e6
set vn63 = "$&vn"
* code 127: magnitude 63, sign 1
alterparam b6=1
reset
noise v(outp,outn) vin dec 20 1 10meg
let vn = inoise_total * 1e6
set vn127 = "$&vn"
let vn_c0_uvrms = $vn0
let vn_c63_uvrms = $vn63
let vn_c127_uvrms = $vn127
let vn_uvrms = vn_c0_uvrms
if vn_c63_uvrms > vn_uvrms
  let vn_uvrms = vn_c63_uvrms
end
if vn_c127_uvrms > vn_uvrms
  let vn_uvrms = vn_c127_uvrms
end
print vn_c0_uvrms vn_c63_uvrms vn_c127_uvrms vn_uvrms
.endc
.end
