* abat_ota: the two-stage OTA (architecture: Blocks, Ports). Parent of abat_core
* (stage 1 and the trim DAC), abat_stage2, abat_cmfb and abat_bias.
* o2p/o2n are the stage-2 drains, outp/outn the nets the CMFB senses; abat joins them with
* plain nets, and the stab bench puts its probe between them (DR1). pd at avdd powers every
* branch down; its switches and inverters are in abat_bias, abat_cmfb and abat_stage2, and
* the core's trim DAC bypasses its gate-line filter while powered down and for a few
* microseconds after (architecture: Power-down mode).
.subckt abat_ota xp xn o2p o2n outp outn vocm iref trim6 trim5 trim4 trim3 trim2 trim1 trim0 pd avdd avss
xcore xp xn o1a o1b vcmfb vbp vpc vbn vnc vtn ibtr trim6 trim5 trim4 trim3 trim2 trim1 trim0 pd avdd avss abat_core
xs2 o1a o1b o2p o2n vtn pd avdd avss abat_stage2
xcm outp outn vocm vcmfb vpc vtn pd avdd avss abat_cmfb
xbias iref vtn vbn vnc vbp vpc ibtr pd avdd avss abat_bias
* --- estimated wire loads (until drawn): 10 fF on each net between blocks ---
xw1 o1a avss cparasitic c=10f
xw2 o1b avss cparasitic c=10f
xw3 vcmfb avss cparasitic c=10f
xw4 vbp avss cparasitic c=10f
xw5 vpc avss cparasitic c=10f
xw6 vbn avss cparasitic c=10f
xw7 vnc avss cparasitic c=10f
xw8 vtn avss cparasitic c=10f
xw9 ibtr avss cparasitic c=10f
xw10 o2p avss cparasitic c=10f
xw11 o2n avss cparasitic c=10f
xw12 outp avss cparasitic c=10f
xw13 outn avss cparasitic c=10f
.ends abat_ota
