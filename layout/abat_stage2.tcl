proc snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

proc cut {layer x y {size 0.3}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# vias from metal lo up to metal hi, with a pad on each metal between
proc stack {x y lo hi} {
    for {set k [expr {$lo + 1}]} {$k < $hi} {incr k} {cut metal$k $x $y 0.4}
    for {set k $lo} {$k < $hi} {incr k} {cut via$k $x $y [expr {$k == 5 ? 0.62 : 0.3}]}
}

# a 0.3 um wire from point to point, straight
proc wire {layer x0 y0 x1 y1} {
    rect $layer [expr {min($x0, $x1) - 0.15}] [expr {min($y0, $y1) - 0.15}] \
        [expr {max($x0, $x1) + 0.15}] [expr {max($y0, $y1) + 0.15}]
}

proc cx {r} {return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]}
proc cy {r} {return [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]}

# generated cells: size, contacts and gate contacts read back from the .mag, from the lower left
proc generate {name type params} {
    global cells
    load $name -silent
    box values 0 0 0 0
    sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] $params]
    save $name
    select top cell
    lassign [box values] llx lly urx ury
    set diffc {}
    set polyc {}
    set section ""
    set unit 0.01
    set file [open $name.mag]
    while {[gets $file line] >= 0} {
        if {$line eq "magscale 1 2"} {set unit 0.005}
        regexp {^<< (\S+) >>} $line -> section
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            set r [list [expr {$x0 * $unit - $llx}] [expr {$y0 * $unit - $lly}] \
                [expr {$x1 * $unit - $llx}] [expr {$y1 * $unit - $lly}]]
            if {$section in {ndiffc pdiffc}} {lappend diffc $r}
            if {$section eq "polycont"} {lappend polyc $r}
        }
    }
    close $file
    set cells($name) [dict create w [expr {$urx - $llx}] h [expr {$ury - $lly}] \
        diffc [lsort -real -index 0 $diffc] polyc [lsort -real -index 0 $polyc]]
}

# a cell placed with its lower left at x y; returns its contacts and gate contacts in place
proc place {name x y} {
    global cells
    set x [snap $x]
    set y [snap $y]
    box position $x $y
    getcell $name
    set out {}
    foreach group {diffc polyc} {
        set moved {}
        foreach r [dict get $cells($name) $group] {
            lassign $r x0 y0 x1 y1
            lappend moved [list [expr {$x0 + $x}] [expr {$y0 + $y}] [expr {$x1 + $x}] [expr {$y1 + $y}]]
        }
        lappend out $moved
    }
    return $out
}

# contact top of a cell, for rows aligned on their diffusion
proc ctop {name} {
    global cells
    return [lindex [dict get $cells($name) diffc] 0 3]
}

# metal1 from a contact column to a rail
proc drop {c y} {
    rect metal1 [expr {[lindex $c 0] - 0.05}] $y [expr {[lindex $c 2] + 0.05}] [expr {[lindex $c 3] - 0.1}]
}

# a dummy's gate contact tied to its outer contact
proc tie {c g} {
    lassign $c x0 y0 x1 y1
    lassign $g gx0 gy0 gx1 gy1
    rect metal1 [expr {$x0 - 0.05}] [expr {$y1 - 0.3}] [expr {$x1 + 0.05}] $gy1
    rect metal1 [expr {min($x0, $gx0) - 0.05}] $gy0 [expr {max($x1, $gx1) + 0.05}] $gy1
}

# gate contacts on top, vias drawn here
set mos {guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
generate sink sg13_lv_nmos [dict merge $mos {w 4 l 3 nf 24}]
generate switch sg13_lv_nmos [dict merge $mos {w 3 l 0.13 nf 20 gate_to_polycont 0.32}]
# short gates: the contacts 0.1 um further out keep their pads off the drains' (M1.b)
generate cs sg13_lv_pmos [dict merge $mos {w 5 l 0.3 nf 14 gate_to_polycont 0.32}]
generate pullup sg13_lv_pmos [dict merge $mos {w 0.5 l 0.5 nf 1}]
generate invp sg13_lv_pmos [dict merge $mos {w 1 l 0.5 nf 1}]
generate invn sg13_lv_nmos [dict merge $mos {w 0.5 l 0.5 nf 1}]
generate rz rppd {w 1 l 5.5 guard 0 bar 0 vias 0}
generate cc cap_cmim {w 43.2 l 43.2}

load abat_stage2 -silent
box values 0 0 0 0

# plan (um): avss rail, switch row, sinks rail, sink row, o2 tracks, avdd rail, device
# row, o1 and npd tracks; the two Cc beside them, from the avdd rail up
set ws [dict get $cells(sink) w]
# The inner drains of the two sink strips sit one finger pitch apart: with 11 and 12
# fingers of a side in each strip, only that gap puts both centroids on the axis.
lassign [dict get $cells(sink) diffc] c0 c1
set gap [expr {[cx $c1] - 3 * [cx $c0]}]
set width [expr {1.6 + 2 * $ws + $gap}]
set xc [expr {$width / 2}]
set ysw 1.3
set yrail [snap [expr {$ysw + [dict get $cells(switch) h] + 0.4}]]
set ysink [expr {$yrail + 1.3}]
set yn [expr {$ysink + 5.3}]
set yp [expr {$ysink + 6.0}]
set yvdd [expr {$ysink + 7.1}]
set ydev [expr {$ysink + 13.2}]
set t1 [expr {$ydev + 1.8}]
set t2 [expr {$ydev + 2.5}]
set t3 [expr {$ydev + 3.2}]
set ycap [expr {$yvdd - 0.4}]
set top [expr {$ycap + 44.4}]
set xrz 47.2

# avss rail
rect psd 0 0 $width 0.8
rect psc 0.15 0.15 [expr {$width - 0.15}] 0.65
rect metal1 0 0 $width 0.8

# sinks' switch on the axis, sources down to avss, drains up to the sinks rail
rect metal1 0.8 $yrail [expr {$width - 0.8}] [expr {$yrail + 0.8}]
lassign [place switch [expr {$xc - [dict get $cells(switch) w] / 2}] $ysw] diffc polyc
for {set j 0} {$j <= 20} {incr j} {
    set c [lindex $diffc $j]
    if {$j % 2 == 0} {
        drop $c 0.4
        continue
    }
    cut via1 [cx $c] [expr {[lindex $c 3] - 0.25}]
    wire metal2 [cx $c] [expr {[lindex $c 3] - 0.25}] [cx $c] [expr {$yrail + 0.4}]
    cut via1 [cx $c] [expr {$yrail + 0.4}]
}
lassign [lindex $polyc 0] gx0 gy0
lassign [lindex $polyc end] - - gx1 gy1
set xgate [expr {$gx1 + 1.2}]
set ygate [expr {($gy0 + $gy1) / 2}]
rect metal1 $gx0 $gy0 [expr {$xgate + 0.2}] $gy1
stack $xgate $ygate 1 4

# sinks: ABBA pairs, the right strip the left one mirrored with sides swapped, dummies at
# both ends, sources on the sinks rail
set pairs {A B B A A B B A A B B A}
set drains {}
set vtn {}
foreach side {left right} x [list 0.8 [expr {0.8 + $ws + $gap}]] {
    lassign [place sink $x $ysink] diffc polyc
    set dummy [expr {$side eq "left" ? 0 : 23}]
    set outer [expr {$side eq "left" ? 0 : 24}]
    tie [lindex $diffc $outer] [lindex $polyc $dummy]
    for {set j 0} {$j <= 24} {incr j} {
        set c [lindex $diffc $j]
        if {$j % 2 || $j == $outer} {
            drop $c [expr {$yrail + 0.4}]
            if {$side eq "right"} {lappend sources [cx $c]}
            continue
        }
        if {$side eq "left"} {
            set net [expr {[lindex $pairs [expr {$j / 2 - 1}]] eq "A" ? "o2n" : "o2p"}]
        } else {
            set net [expr {[lindex $pairs [expr {11 - $j / 2}]] eq "A" ? "o2p" : "o2n"}]
        }
        set y [expr {$net eq "o2n" ? $yn : $yp}]
        cut via1 [cx $c] [expr {[lindex $c 3] - 0.25}]
        wire metal2 [cx $c] [expr {[lindex $c 3] - 0.25}] [cx $c] $y
        cut via2 [cx $c] $y
        dict lappend drains $net [cx $c]
    }
    lappend vtn [lindex $polyc [expr {$side eq "left" ? 1 : 22}]]
}
lassign $vtn first last
rect metal1 [lindex $first 0] [lindex $first 1] [lindex $last 2] [lindex $first 3]
set yvtn [cy $first]
cut via1 [expr {[lindex $first 0] + 0.3}] $yvtn
wire metal2 0.15 $yvtn [expr {[lindex $first 0] + 0.3}] $yvtn

# avdd rail, with its ntap under the device row's well
set xwell0 [expr {$xc - 10}]
set xwell1 [expr {$xc + 13}]
rect metal1 0 [expr {$yvdd - 0.4}] $width [expr {$yvdd + 0.4}]
rect nsd [expr {$xwell0 + 0.4}] [expr {$yvdd - 0.4}] [expr {$xwell1 - 0.4}] [expr {$yvdd + 0.4}]
rect nsc [expr {$xwell0 + 0.55}] [expr {$yvdd - 0.25}] [expr {$xwell1 - 0.55}] [expr {$yvdd + 0.25}]
rect nwell $xwell0 [expr {$yvdd - 0.7}] $xwell1 [expr {$ydev + 1.0}]

# common source interdigitated, not common-centroid: finger pairs BAABBA on one diffusion,
# dummies at both ends
set ycs [expr {$ydev - [ctop cs]}]
# its second drain on the left sink strip's inner drain, so that the two risers merge
set xcs [expr {$xc - $gap / 2 - [cx $c0] - [cx [lindex [dict get $cells(cs) diffc] 4]]}]
lassign [place cs $xcs $ycs] diffc polyc
tie [lindex $diffc 0] [lindex $polyc 0]
tie [lindex $diffc 14] [lindex $polyc 13]
set gates {B A A B B A}
for {set j 0} {$j <= 14} {incr j} {
    set c [lindex $diffc $j]
    if {$j % 2 || $j == 0 || $j == 14} {
        drop $c $yvdd
        continue
    }
    set side [lindex $gates [expr {$j / 2 - 1}]]
    set y [expr {$side eq "A" ? $yn : $yp}]
    cut via1 [cx $c] [expr {[lindex $c 1] + 0.25}]
    wire metal2 [cx $c] [expr {[lindex $c 1] + 0.25}] [cx $c] $y
    cut via2 [cx $c] $y
    dict lappend drains [expr {$side eq "A" ? "o2n" : "o2p"}] [cx $c]
    foreach g [lrange $polyc [expr {$j - 1}] $j] {
        set t [expr {$side eq "A" ? $t1 : $t2}]
        rect metal1 [expr {[cx $g] - 0.1}] [cy $g] [expr {[cx $g] + 0.1}] $t
        stack [cx $g] $t 1 3
        dict lappend gatex $side [cx $g]
    }
}

# o2 tracks out to the right edge
foreach net {o2n o2p} y [list $yn $yp] {
    wire metal3 [tcl::mathfunc::min {*}[dict get $drains $net]] $y [expr {$width - 0.15}] $y
}

# pull-ups and pd's inverter, drains up to their tracks
proc small {name x} {
    global ydev yvdd
    lassign [place $name $x [expr {$ydev - [ctop $name]}]] diffc polyc
    lassign $diffc d s
    cut via1 [cx $d] [cy $d]
    return [list $d $s [lindex $polyc 0]]
}
foreach offset {-8 8} t [list $t1 $t2] {
    lassign [small pullup [expr {$xc + $offset - [dict get $cells(pullup) w] / 2}]] d s g
    drop $s $yvdd
    wire metal2 [cx $d] [cy $d] [cx $d] $t
    cut via2 [cx $d] $t
    rect metal1 [expr {[cx $g] - 0.1}] [cy $g] [expr {[cx $g] + 0.1}] $t3
    stack [cx $g] $t3 1 3
    lappend npd [cx $g]
}

lassign [small invp [expr {$xc + 11.5 - [dict get $cells(invp) w] / 2}]] d s gp
drop $s $yvdd
wire metal2 [cx $d] [cy $d] [cx $d] $t3
cut via2 [cx $d] $t3

lassign [small invn [expr {$xc + 16 - [dict get $cells(invn) w] / 2}]] d s gn
wire metal2 [cx $d] [cy $d] [cx $d] $t3
cut via2 [cx $d] $t3
lappend npd [cx $d]

# invn's source down to the avss rail over a source column of the right sink strip,
# clear of the drains' risers
cut via1 [cx $s] [cy $s]
foreach x $sources {
    if {$x > [cx $s] + 1} {
        set xsrc $x
        break
    }
}
set yjog [expr {$yvdd + 1.0}]
wire metal2 [cx $s] [cy $s] [cx $s] $yjog
wire metal2 [cx $s] $yjog $xsrc $yjog
wire metal2 $xsrc $yjog $xsrc 0.4
cut via1 $xsrc 0.4

# pd joins the inverter's gates
set ypd0 [expr {min([lindex $gp 1], [lindex $gn 1])}]
set ypd1 [expr {max([lindex $gp 3], [lindex $gn 3])}]
rect metal1 [expr {[lindex $gp 0] - 0.05}] $ypd0 [expr {[lindex $gn 2] + 0.05}] $ypd1
set xpd [expr {$xc + 13.8}]
cut via1 $xpd [expr {($ypd0 + $ypd1) / 2}]
wire metal2 $xpd [expr {($ypd0 + $ypd1) / 2}] $xpd [expr {$top - 0.15}]

wire metal3 [lindex $npd 0] $t3 [lindex $npd end] $t3

# npd down to the switch's gates
wire metal4 $xgate $ygate $xgate $t3
cut via3 $xgate $t3

# Cc and Rz: mirror images about the axis
foreach side {n p} sign {1 -1} {
    set x [expr {$side eq "n" ? 0 : $width - 44.4}]
    place cc $x $ycap
    set xr [expr {$side eq "n" ? $xrz : $width - $xrz}]
    lassign [place rz [expr {$xr - 0.5}] [expr {$t3 + 0.9}]] - ends
    set ends [lsort -real -index 1 $ends]
    lassign $ends bottom upper

    # bottom plate down to its o2 track
    set y [expr {$side eq "n" ? $yn : $yp}]
    set xb [expr {$x + 22.2}]
    rect metal5 [expr {$xb - 0.5}] [expr {$y - 0.3}] [expr {$xb + 0.5}] [expr {$ycap + 0.1}]
    stack $xb $y 3 5

    # top plate out on TopMetal1 to a stack on Rz's far end
    set yz [cy $upper]
    set edge [expr {$side eq "n" ? $x + 43.6 : $x + 0.8}]
    rect metal6 [expr {min($edge, $xr - 0.82)}] [expr {$yz - 0.82}] [expr {max($edge, $xr + 0.82)}] [expr {$yz + 0.82}]
    stack $xr $yz 1 6

    # near end to o1's track, with the port above it
    set t [expr {$side eq "n" ? $t1 : $t2}]
    rect metal1 [expr {$xr - 0.15}] $t [expr {$xr + 0.15}] [cy $bottom]
    stack $xr $t 1 3
    set xo [expr {$xr + 2.5 * $sign}]
    wire metal2 $xo $t $xo [expr {$top - 0.15}]
    cut via2 $xo $t
    set o1x($side) [list $xr $xo]
}

wire metal3 [lindex $o1x(n) 0] $t1 [tcl::mathfunc::max {*}[dict get $gatex A]] $t1
wire metal3 [tcl::mathfunc::min {*}[dict get $gatex B]] $t2 [lindex $o1x(p) 0] $t2

# ports, in the subcircuit's order
proc pin {net layer x y} {
    box values [snap [expr {$x - 0.15}]] [snap [expr {$y - 0.15}]] [snap [expr {$x + 0.15}]] [snap [expr {$y + 0.15}]]
    label $net c $layer
    port make
}
pin o1a metal2 [lindex $o1x(n) 1] [expr {$top - 0.15}]
pin o1b metal2 [lindex $o1x(p) 1] [expr {$top - 0.15}]
pin o2p metal3 [expr {$width - 0.15}] $yp
pin o2n metal3 [expr {$width - 0.15}] $yn
pin vtn metal2 0.15 $yvtn
pin pd metal2 $xpd [expr {$top - 0.15}]
pin avdd metal1 0.15 $yvdd
pin avss metal1 0.15 0.4

select top cell
puts "abat_stage2 bbox [box values]"
save abat_stage2
gds write abat_stage2.gds
quit -noprompt
