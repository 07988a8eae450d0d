# abat_fb: Rin and Rf of both sides as eight equal rppd segments in one row, two in
# series each, interleaved ABCD DCBA so that all four share one centroid, with a dummy
# segment at each end; series links on metal3 tracks below, ports and the virtual grounds'
# links above

# segments from the left, dummies at the ends: A xrinp, B xrfp, C xrinn, D xrfn
set order {dum A B C D D C B A dum}

# 123.2 um a resistor in two segments, each drawn at its PCell length
set seg_w 2
set seg_l 61.6
set pitch 2.6
set track 0.6
set margin 1.6
set ring 0.6

proc snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# segment cell
load rppd_segment -silent
box values 0 0 0 0
sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $seg_w l $seg_l guard 0 bar 0]]
save rppd_segment
select top cell
lassign [box values] seg_x0 seg_y0 seg_x1 seg_y1
set seg_h [expr {$seg_y1 - $seg_y0}]

# head pads: metal2 over the poly contacts, 0.19 um in from each end
set pad_bottom 0.19
set pad_top [expr {$seg_h - 0.19}]

# row
load abat_fb -silent
box values 0 0 0 0
set x_first [expr {$ring + $margin}]
set y_row [expr {$ring + $margin + 5 * $track}]
set i 0
foreach owner $order {
    box position [snap [expr {$x_first + $i * $pitch}]] [snap $y_row]
    getcell rppd_segment
    incr i
}

proc xseg {i} {
    global x_first pitch seg_w
    return [expr {$x_first + $i * $pitch + $seg_w / 2.0}]
}

proc ybottom {k} {
    global y_row pad_bottom track
    return [expr {$y_row + $pad_bottom - 0.2 - $k * $track}]
}

proc ytop {k} {
    global y_row pad_top track
    return [expr {$y_row + $pad_top + 0.2 + $k * $track}]
}

# a link: metal2 stubs from the pads of segments i and j to track y, joined on metal3
proc link {i j y pad} {
    foreach s [list $i $j] {
        set x [xseg $s]
        rect metal2 [expr {$x - 0.15}] [expr {min($y, $pad) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $pad) + 0.15}]
        via via2 $x $y
    }
    rect metal3 [expr {[xseg $i] - 0.15}] [expr {$y - 0.15}] [expr {[xseg $j] + 0.15}] [expr {$y + 0.15}]
}

# series links below, nested: D, C, B, A from the row outwards
set ypad_bottom [expr {$y_row + $pad_bottom}]
foreach k {1 2 3 4} pair {{4 5} {3 6} {2 7} {1 8}} {
    link {*}$pair [ybottom $k] $ypad_bottom
}

# the virtual grounds above: xn joins D and C, xp joins B and A
set ypad_top [expr {$y_row + $pad_top}]
link 5 6 [ytop 1] $ypad_top
link 7 8 [ytop 1] $ypad_top

# ports on metal2 stubs at the top edge
set y_label [ytop 2]
foreach net {inp outp inn outn xn xp} s {1 2 3 4 6 8} {
    set x [xseg $s]
    rect metal2 [expr {$x - 0.15}] [expr {$ypad_top - 0.15}] [expr {$x + 0.15}] [expr {$y_label + 0.15}]
    box values [snap [expr {$x - 0.15}]] [snap [expr {$y_label - 0.15}]] [snap [expr {$x + 0.15}]] [snap [expr {$y_label + 0.15}]]
    label $net c metal2
}

# substrate ring on avss
set width [expr {[xseg [expr {[llength $order] - 1}]] + $seg_w / 2.0 + $margin + $ring}]
set height [expr {$y_label + 0.15 + $margin + $ring}]
foreach {x0 y0 x1 y1} [list 0 0 $width $ring 0 [expr {$height - $ring}] $width $height \
        0 0 $ring $height [expr {$width - $ring}] 0 $width $height] {
    rect psd $x0 $y0 $x1 $y1
    rect psc [expr {$x0 + 0.15}] [expr {$y0 + 0.15}] [expr {$x1 - 0.15}] [expr {$y1 - 0.15}]
    rect metal1 $x0 $y0 $x1 $y1
}
box values 0.1 0.1 0.5 0.5
label avss c metal1

# dummies: both heads on metal1 to the ring
foreach s [lsearch -all $order dum] side [list 0 $width] {
    foreach y [list $ypad_bottom $ypad_top] {
        set x [xseg $s]
        rect metal1 [expr {min($x, $side)}] [expr {$y - 0.15}] [expr {max($x, $side)}] [expr {$y + 0.15}]
    }
}

set i 1
foreach net {inp inn outp outn xp xn avss} {
    port $net index $i
    incr i
}

select top cell
puts "abat_fb bbox [box values]"
save abat_fb
gds write abat_fb.gds
quit -noprompt
