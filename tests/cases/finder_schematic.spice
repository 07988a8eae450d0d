* made-up core for the model bench's device finder: a pair, a load and a two-unit sink
.subckt abat_core inp inn outa outb bias avdd avss
xs1 inp inn outa outb tail bias avdd avss abat_stage1
xdac outa outb bias avss abat_trimdac
.ends abat_core

.subckt abat_stage1 inp inn outa outb tail bias avdd avss
xm1a outa inp tail avss sg13_lv_nmos w=8u l=0.5u ng=4
xm1b outb inn tail avss sg13_lv_nmos w=8u l=0.5u ng=4
xmt tail bias avss avss sg13_lv_nmos w=2u l=2u m=2
xmpa outa bias avdd avdd sg13_lv_pmos w=4u l=1u ng=2
xrz outa mid avss rppd w=1u l=4u
.ends abat_stage1

.subckt abat_trimdac fa fb ng avss
xs1_00 c1 ng avss avss sg13_lv_nmos w=0.5u l=10u
xs1_01 c1 ng avss avss sg13_lv_nmos w=0.5u l=10u
xc1 fa ng c1 avss sg13_lv_nmos w=0.5u l=2u
.ends abat_trimdac
