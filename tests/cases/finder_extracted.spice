* the made-up core as an extractor writes it: one finger a line, some fingers with drain and
* source swapped, x1/n written x1_n, dummies on the supplies
.subckt abat_core inp inn outa outb bias avdd avss
X0 avss avss avss avss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=0.5u
X1 outa inp tail avss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X2 tail inp outa avss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X3 outb inn tail avss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X4 tail inn outb avss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X5 outa inp tail avss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X6 tail inp outa avss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X7 outb inn tail avss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X8 outb inn tail avss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X9 tail bias avss avss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u
X10 avss bias tail avss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u
X11 outa bias avdd avdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X12 avdd bias outa avdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X13 xdac_c1 bias avss avss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=10u
X14 avss bias xdac_c1 avss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=10u
X15 xdac_c1 bias outa avss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=2u
X16 outa xs1_mid avss rppd w=1u l=4u
C0 outa avss 1.5f
.ends abat_core
