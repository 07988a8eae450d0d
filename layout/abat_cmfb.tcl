proc grid {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

proc cut {layer x y {size 0.3}} {
    set h [expr {$size / 2}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# generated cells, each drawn once, pins from the generator's labels
proc device {type params} {
    global pins
    set name [string map {. p} "${type}_[join [dict values $params] _]"]
    if {[info exists pins($name)]} {return $name}
    load $name -silent
    box values 0 0 0 0
    sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] $params]
    save $name
    select top cell
    lassign [box values] llx lly
    set file [open $name.mag]
    while {[gets $file line] >= 0} {
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> x y label]} {
            dict set pins($name) $label [list [expr {$x * 0.005 - $llx}] [expr {$y * 0.005 - $lly}]]
        }
    }
    close $file
    # the generator labels every contact but the last
    if {[dict exists $pins($name) S1]} {
        set n [dict size [dict filter $pins($name) key G*]]
        lassign [dict get $pins($name) D0] x0 y0
        set pitch [expr {[lindex [dict get $pins($name) S1] 0] - $x0}]
        dict set pins($name) [expr {$n % 2 ? "S" : "D"}]$n [list [expr {$x0 + $n * $pitch}] $y0]
    }
    return $name
}

proc put {inst cell x y} {
    global at pins
    box position [grid $x] [grid $y]
    getcell $cell
    dict for {label xy} $pins($cell) {
        set at($inst.$label) [list [expr {$x + [lindex $xy 0]}] [expr {$y + [lindex $xy 1]}]]
    }
}

proc x {pin} {global at; return [lindex $at($pin) 0]}
proc y {pin} {global at; return [lindex $at($pin) 1]}

# contact i of a strip, as the generator names it
proc contact {inst i} {return $inst.[expr {$i % 2 ? "S" : "D"}]$i}

# metal3 track with via2 down at xs, metal4 trunk with via3 at ys
proc track {y x0 x1 {xs {}}} {
    rect metal3 [expr {$x0 - 0.15}] [expr {$y - 0.15}] [expr {$x1 + 0.15}] [expr {$y + 0.15}]
    foreach x $xs {cut via2 $x $y}
}
proc trunk {x y0 y1 {ys {}}} {
    rect metal4 [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] [expr {$y1 + 0.15}]
    foreach y $ys {cut via3 $x $y}
}
proc m1 {x y0 y1} {rect metal1 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1}
proc m2 {x y0 y1} {rect metal2 [expr {$x - 0.1}] [expr {$y0 - 0.1}] [expr {$x + 0.1}] [expr {$y1 + 0.1}]}

# Pads with nothing but a via on them are grown to M2.d's minimum area.
proc grow {pin dy} {
    set y [y $pin]
    rect metal2 [expr {[x $pin] - 0.15}] [expr {min($y, $y + $dy) - 0.15}] [expr {[x $pin] + 0.15}] [expr {max($y, $y + $dy) + 0.15}]
}

# gate pad stub down to a second gate track
proc stub {pin y} {
    m2 [x $pin] $y [y $pin]
    cut via2 [x $pin] $y
}

# contacts on a rail: metal1 straight up into the stripe
proc rail {pins ystripe} {
    foreach pin $pins {m1 [x $pin] [y $pin] [expr {$ystripe + 0.45}]}
}

# A dummy finger's gate pad joins the outer contact, so both its terminals and its gate
# sit on the rail and LVS drops it as shorted.
proc tie {contact gate} {
    set xc [x $contact]
    set xg [x $gate]
    set yg [y $gate]
    set side [expr {$xg > $xc ? 1 : -1}]
    set x0 [expr {$xc - 0.15 * $side}]
    set x1 [expr {$xc + 0.45 * $side}]
    rect metal1 [expr {min($x0, $x1)}] [expr {$yg - 0.1}] [expr {max($x0, $x1)}] [expr {$yg + 0.5}]
}

proc stripe {kind y x0 x1} {
    rect ${kind}sd $x0 $y $x1 [expr {$y + 0.6}]
    rect ${kind}sc [expr {$x0 + 0.15}] [expr {$y + 0.15}] [expr {$x1 - 0.15}] [expr {$y + 0.45}]
    rect metal1 $x0 $y $x1 [expr {$y + 0.6}]
}

set width 38.7
set fet {guard 0 topc 0 botc 1}
set tail [device sg13_lv_nmos [dict merge $fet {w 4 l 3 nf 10}]]
set one [device sg13_lv_nmos [dict merge $fet {w 5 l 1 nf 1}]]
set two [device sg13_lv_nmos [dict merge $fet {w 5 l 1 nf 2}]]
set inverter_n [device sg13_lv_nmos [dict merge $fet {w 0.5 l 0.5 nf 1}]]
set diode [device sg13_lv_pmos [dict merge $fet {w 5 l 2 nf 10}]]
set cascode2 [device sg13_lv_pmos [dict merge $fet {w 8 l 0.5 nf 2}]]
set cascode4 [device sg13_lv_pmos [dict merge $fet {w 8 l 0.5 nf 4}]]
set inverter_p [device sg13_lv_pmos [dict merge $fet {w 1 l 0.5 nf 1}]]
set pull [device sg13_lv_pmos [dict merge $fet {w 0.5 l 0.5 nf 1}]]
set switch [device sg13_lv_pmos [dict merge $fet {w 3 l 0.13 nf 2 gate_to_polycont 0.32}]]
set pulldown [device sg13_lv_nmos {guard 0 topc 1 botc 0 w 0.5 l 0.5 nf 1}]
set sense [device rhigh {w 0.5 l 11.5 guard 0 bar 0}]
set deg [device rppd {w 1 l 9.5 guard 0 bar 0}]
set cap [device cap_cmim {w 12.9 l 12.9}]
load abat_cmfb -silent
box values 0 0 0 0

# metal4 trunks by x
set xsa 9.0
set xsb 9.6
set xvcmfb 10.2
set xdref 10.8
set xpda 9.0
set xpdb 9.6
set xvocm 0.45
set xsensep 33.85
set xcms 34.45
set xsensen 35.05
set xnpd 37.6
set xpd 38.2

# tails AABBBBAA between two dummies, xmpdn beside them
put t $tail 1.0 0.5
put n $inverter_n 35.8 0.5
stripe p 5.35 0 $width
rail [list [contact t 0] [contact t 1] [contact t 3] [contact t 5] [contact t 7] [contact t 9] [contact t 10] n.S] 5.35
tie [contact t 0] t.G0
tie [contact t 10] t.G9
track [y t.G0] 0 [x t.G8] [lmap i {1 2 3 4 5 6 7 8} {x t.G$i}]
track 1.9 [x [contact t 2]] [x [contact t 8]] [list [x [contact t 2]] [x [contact t 8]]]
track 3.1 $xsb [x [contact t 6]] [list [x [contact t 4]] [x [contact t 6]]]
track [y n.G] [x n.G] $xpd [x n.G]
grow n.G -0.3
grow n.S 0.5
m2 [x n.D] 1.0 1.4
track 1.3 [x n.D] $xnpd [x n.D]

# error pair as a cross-coupled quad, ABBA over BAAB
put qa1 $one 1.0 6.65
put qb1 $two 3.18 6.65
put qa2 $one 6.74 6.65
put qb3 $one 1.0 12.9
put qa3 $two 3.18 12.9
put qb4 $one 6.74 12.9
track [y qa1.G] [x qa1.G] $xcms [list [x qa1.G] [x qa2.G]]
foreach pin {qb1.G0 qb1.G1} {stub $pin 6.2}
track 6.2 $xvocm [x qb1.G1]
track 7.6 [x qa1.D] 12.5 [list [x qa1.D] [x qa2.S]]
track 8.4 [x qb1.D0] 14.1 [list [x qb1.D0] [x qb1.D2]]
track 9.2 [x qa1.S] $xvcmfb [list [x qa1.S] [x qa2.D]]
track 10.0 [x qb1.S1] $xdref [x qb1.S1]
track [y qa3.G0] [x qa3.G0] $xcms [list [x qa3.G0] [x qa3.G1]]
foreach pin {qb3.G qb4.G} {stub $pin 12.45}
track 12.45 $xvocm [x qb4.G]
track 13.85 [x qa3.D0] $xsa [list [x qa3.D0] [x qa3.D2]]
track 14.65 [x qb3.D] $xsb [list [x qb3.D] [x qb4.S]]
track 15.45 [x qa3.S1] $xvcmfb [x qa3.S1]
track 16.25 [x qb3.S] $xdref [list [x qb3.S] [x qb4.D]]

# degeneration as two halves in series
put r1 $deg 12.0 7.45
put r2 $deg 13.6 8.25
cut via2 [x r1.R2] [y r1.R2]
cut via2 [x r2.R2] [y r2.R2]
m2 [x r1.R1] [y r1.R1] [y r2.R1]
rect metal2 [expr {[x r1.R1] - 0.1}] [expr {[y r2.R1] - 0.15}] [x r2.R1] [expr {[y r2.R1] + 0.15}]

# sense resistors xrsp (A) and xrsn (B), 8 segments each interleaved ABAB, a dummy at each end
# A joins its segments on metal2 beyond the pads, B on metal3 over them.
set count 8
for {set i 0} {$i < 2 * $count + 2} {incr i} {
    put s$i $sense [expr {15.6 + 1.2 * $i}] 7.45
}
set ybottom [y s0.R2]
set ytop [y s0.R1]
foreach i [list 0 [expr {2 * $count + 1}]] {
    m2 [x s$i.R2] 5.65 $ybottom
    cut via1 [x s$i.R2] 5.65
    m2 [x s$i.R1] $ytop 21.1
    cut via1 [x s$i.R1] 21.1
}
for {set k 0} {$k < $count - 1} {incr k} {
    set end [expr {$k % 2 ? "R2" : "R1"}]
    set ya [expr {$end eq "R1" ? $ytop + 0.6 : $ybottom - 0.6}]
    set a0 [x s[expr {2 * $k + 1}].$end]
    set a1 [x s[expr {2 * $k + 3}].$end]
    m2 $a0 [expr {min($ya, [y s0.$end])}] [expr {max($ya, [y s0.$end])}]
    m2 $a1 [expr {min($ya, [y s0.$end])}] [expr {max($ya, [y s0.$end])}]
    rect metal2 [expr {$a0 - 0.1}] [expr {$ya - 0.15}] [expr {$a1 + 0.1}] [expr {$ya + 0.15}]
    set b0 [x s[expr {2 * $k + 2}].$end]
    set b1 [x s[expr {2 * $k + 4}].$end]
    track [y s0.$end] $b0 $b1 [list $b0 $b1]
    foreach i [list [expr {2 * $k + 2}] [expr {2 * $k + 4}]] {grow s$i.$end [expr {$end eq "R1" ? -0.3 : 0.3}]}
}
set last [expr {2 * $count - 1}]
track $ybottom [expr {$xsensep - 0.15}] [expr {$xsensep + 0.15}]
track $ybottom [expr {$xsensen - 0.15}] [expr {$xsensen + 0.15}]
foreach i [list 1 2 $last [expr {$last + 1}]] {
    cut via2 [x s$i.R2] $ybottom
    grow s$i.R2 0.3
}

# shunt caps over the rows, each bottom plate on its own sense node; the plates are
# 14.1 um wide side by side over 14.1 um, so they keep M5.f's 0.6 um apart
put cn $cap 0.9 6.2
put cp $cap 15.6 6.2
rect metal5 29.6 7.9 [expr {$xsensep + 0.35}] 9.1
cut via4 $xsensep 8.5
rect metal5 0.9 4.7 1.9 6.6
rect metal5 0.9 4.7 [expr {$xsensen + 0.35}] 5.5
cut via4 $xsensen 5.1

# top plates out on TopMetal1 tabs, down to metal4 beyond the bottom plates
proc topplate {x0 x} {
    rect metal6 $x0 19.0 [expr {$x0 + 1.7}] 22.4
    rect metal5 [expr {$x - 0.5}] 21.2 [expr {$x + 0.5}] 22.2
    cut via5 $x 21.7 0.62
    cut via4 $x 21.7
}
topplate 16.4 17.25
topplate 12.5 13.35
rect metal4 16.9 21.55 17.4 21.85
set xoutp [x s1.R2]
set xoutn [x s2.R2]
trunk $xoutp $ybottom 21.7 [list $ybottom]
trunk $xoutn $ybottom 21.0 [list $ybottom 21.0]
track $ybottom [expr {$xoutp - 0.15}] [expr {$xoutp + 0.15}]
track $ybottom [expr {$xoutn - 0.15}] [expr {$xoutn + 0.15}]
track 21.0 13.35 $xoutn
trunk 13.35 21.0 21.7 [list 21.0]
stripe p 20.8 0 $width
rect metal1 0 5.95 0.3 20.8

# PMOS diodes AABBBBAA between two dummies, the inverter's PMOS and the pull-up beside them
rect nwell 0.2 22.2 31.2 39.8
stripe n 22.6 0.5 30.9
put d $diode 1.0 23.9
put p $inverter_p 26.5 23.9
put u $pull 28.9 23.9
stripe n 29.9 0.5 30.9
rect metal1 0.5 23.2 0.8 29.9
rail [list [contact d 0] [contact d 1] [contact d 3] [contact d 5] [contact d 7] [contact d 9] [contact d 10] p.S u.S] 29.9
tie [contact d 0] d.G0
tie [contact d 10] d.G9
foreach i {1 2 7 8} {stub d.G$i 23.45}
track 23.45 [x d.G1] [x d.G8]
track [y d.G3] [x d.G3] [x d.G6] [lmap i {3 4 5 6} {x d.G$i}]
track 25.2 [x [contact d 2]] [x [contact d 8]] [list [x [contact d 2]] [x [contact d 8]]]
track 26.2 $xpdb [x [contact d 6]] [list [x [contact d 4]] [x [contact d 6]]]
m2 [x u.D] [y u.D] 27.7
track 27.7 $xvcmfb [x u.D] [x u.D]
stub p.G 23.45
track 23.45 [x p.G] $xpd
track [y u.G] [x u.G] $xnpd [x u.G]
grow u.G -0.3
grow u.S 0.5
track 24.95 [x p.D] $xnpd [x p.D]

# cascodes, the A halves either side of B
put ca1 $cascode2 1.0 30.8
put cb $cascode4 4.2 30.8
put ca2 $cascode2 9.16 30.8
set gates {ca1.G0 ca1.G1 cb.G0 cb.G1 cb.G2 cb.G3 ca2.G0 ca2.G1}
track [y ca1.G0] 0 [x ca2.G1] [lmap pin $gates {x $pin}]
foreach pin $gates {grow $pin -0.3}
track 32.0 [x ca1.D0] [x ca2.D2] [lmap pin {ca1.D0 ca1.D2 ca2.D0 ca2.D2} {x $pin}]
track 32.8 [x cb.D0] $xpdb [lmap pin {cb.D0 cb.D2 cb.D4} {x $pin}]
track 33.6 [x ca1.S1] [x ca2.S1] [list [x ca1.S1] [x ca2.S1]]
track 34.4 [x cb.S1] $xdref [list [x cb.S1] [x cb.S3]]

# sense switches side by side in the well, gates on pd, each joining its node to cms
put sp $switch 18.0 33.0
put sn $switch 23.0 33.0
set ysw [y sp.S1]
track [y sp.G0] [x sp.G0] $xpd [lmap pin {sp.G0 sp.G1 sn.G0 sn.G1} {x $pin}]
foreach pin {sp.G0 sp.G1 sn.G0 sn.G1} {grow $pin -0.3}
foreach inst {sp sn} {
    rect metal1 [x $inst.G0] [expr {[y $inst.G0] - 0.105}] [x $inst.G1] [expr {[y $inst.G0] + 0.105}]
}
track [expr {$ysw - 0.8}] [x sp.S1] $xcms [list [x sp.S1] [x sn.S1]]
track $ysw [x sn.D0] $xsensen [list [x sn.D0] [x sn.D2]]
track [expr {$ysw + 0.8}] [x sp.D0] $xsensep [list [x sp.D0] [x sp.D2]]

# cms pull-down beside the well, source on the avss stripe, gate up to pd's track
put k $pulldown 32.6 21.9
m1 [x k.S] 21.1 [y k.S]
stub k.G 23.45
track [y k.D] [x k.D] $xcms [x k.D]
grow k.D -0.3
grow k.S -0.3

# trunks
trunk $xvocm 6.2 12.45 {6.2 12.45}
trunk $xsa 1.9 13.85 {1.9 7.6 13.85}
trunk $xsb 3.1 14.65 {3.1 8.4 14.65}
trunk $xvcmfb 9.2 33.6 {9.2 15.45 23.45 27.7 33.6}
trunk $xdref 10.0 34.4 {10.0 16.25 24.05 34.4}
trunk $xpda 25.2 32.0 {25.2 32.0}
trunk $xpdb 26.2 32.8 {26.2 32.8}
trunk $xcms 6.8 [expr {$ysw - 0.8}] [list 6.8 13.05 [y k.D] [expr {$ysw - 0.8}]]
trunk $xsensep $ybottom [expr {$ysw + 0.8}] [list $ybottom [expr {$ysw + 0.8}]]
trunk $xsensen 5.1 $ysw [list $ybottom $ysw]
trunk $xnpd 1.3 24.95 {1.3 24.05 24.95}
trunk $xpd 0.65 [y sp.G0] [list 0.65 23.45 [y sp.G0]]

# ports, in the subcircuit's order
proc pinlabel {net layer x y} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $net c $layer
}
pinlabel outp metal4 17.25 21.7
pinlabel outn metal4 13.35 21.7
pinlabel vocm metal4 $xvocm 9.0
pinlabel vcmfb metal4 $xvcmfb 33.6
pinlabel vpc metal3 0.1 [y ca1.G0]
pinlabel vtn metal3 0.1 [y t.G0]
pinlabel pd metal4 $xpd 12.0
pinlabel avdd metal1 0.6 30.2
pinlabel avss metal1 0.2 5.65
set i 1
foreach net {outp outn vocm vcmfb vpc vtn pd avdd avss} {
    port $net index $i
    incr i
}

select top cell
puts "abat_cmfb bbox [box values]"
save abat_cmfb
gds write abat_cmfb.gds
quit -noprompt
