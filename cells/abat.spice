* abat: the ADC driver buffer, top level (architecture: Block diagram, Ports).
* abat_ota with abat_fb around it; the stage-2 drains o2p/o2n are the outputs outp/outn.
* outp - outn = -(inp - inn). pd at avdd powers it down (architecture: Power-down mode).
.subckt abat inp inn outp outn vocm iref trim6 trim5 trim4 trim3 trim2 trim1 trim0 pd avdd avss
xota xp xn outp outn outp outn vocm iref trim6 trim5 trim4 trim3 trim2 trim1 trim0 pd avdd avss abat_ota
xfb inp inn outp outn xp xn avss abat_fb
* --- estimated wire loads (until drawn): 10 fF on each net between blocks ---
xw1 xp avss cparasitic c=10f
xw2 xn avss cparasitic c=10f
.ends abat
