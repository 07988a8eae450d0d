* abat_core: stage 1 and the trim DAC, drawn as one cell
.subckt abat_core xp xn o1a o1b vcmfb vbp vpc vbn vnc vtn ibtr trim6 trim5 trim4 trim3 trim2 trim1 trim0 pd avdd avss
xs1 xp xn o1a o1b fa fb tail vcmfb vbp vpc vbn vnc vtn avdd avss abat_stage1
xdac fa fb tail vbp vtn ibtr trim6 trim5 trim4 trim3 trim2 trim1 trim0 pd avdd avss abat_trimdac

.ends abat_core
