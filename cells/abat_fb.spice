* abat_fb: the buffer's feedback network (architecture: Blocks, abat_fb; DR11).
* Gain -1: Rin from each input to its virtual ground, Rf from the same side's output.
* outp - outn = -(inp - inn). With Rin = Rf the virtual grounds xp, xn sit at
* (0.9 + 0.6)/2 = 0.75 V and each side carries (0.9 - 0.6)/(2R) = 9.4 uA from the driver.
*
* R = 16 kohm (DR11 window 15 to 18 kohm): network noise 16kTR = 35 nV/rtHz differential
* at 70 C, within the 39 nV/rtHz share; the input pole with ~0.2 pF at xp stays above 90 MHz.
* rppd w = 2 um (not 1 um) for matching of Rin against Rf (gain error, CM rejection):
* 260 ohm/sq x 123.2 um / 2.006 um + 2 x 17.5 ohm heads = 16.0 kohm at tt.
.subckt abat_fb inp inn outp outn xp xn avss
xrinp inp  xp avss rppd w=2u l=123.2u   ; Rin, p side
xrfp  outp xp avss rppd w=2u l=123.2u   ; Rf, p side: same size as Rin so gain is set by a ratio
xrinn inn  xn avss rppd w=2u l=123.2u   ; Rin, n side
xrfn  outn xn avss rppd w=2u l=123.2u   ; Rf, n side
.ends abat_fb
