# abat_bias in four rows, NMOS below and PMOS above, wired by metal2 risers, metal3
# tracks and metal4 trunks

set stripe 0.6
set width 53.4

proc snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

proc cut {layer x y {size 0.3}} {
    rect $layer [expr {$x - $size / 2}] [expr {$y - $size / 2}] [expr {$x + $size / 2}] [expr {$y + $size / 2}]
}

# substrate or well tie under metal1
proc tie {kind x0 y0 x1 y1} {
    lassign [expr {$kind eq "ptap" ? {psd psc} : {nsd nsc}}] diffusion contact
    rect $diffusion $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.15}] [expr {$y0 + 0.15}] [expr {$x1 - 0.15}] [expr {$y1 - 0.15}]
    rect metal1 $x0 $y0 $x1 $y1
}

# generated cells
# Each cell is drawn once by the kit's generator, and its contacts are read back from
# the saved .mag and moved to the cell's lower left corner.
proc gencell {type params} {
    global cells
    set name [string map {. p} "${type}_[join [dict values $params] _]"]
    if {[info exists cells($name)]} {return $name}
    load $name -silent
    box values 0 0 0 0
    sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] $params]
    save $name
    select top cell
    lassign [box values] llx lly urx ury
    set diffc {}
    set polyc {}
    set section ""
    set file [open $name.mag]
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> section]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            set r [list [expr {$x0 * 0.005 - $llx}] [expr {$y0 * 0.005 - $lly}] [expr {$x1 * 0.005 - $llx}] [expr {$y1 * 0.005 - $lly}]]
            if {$section in {ndiffc pdiffc}} {lappend diffc $r}
            if {$section eq "polycont"} {lappend polyc $r}
        }
    }
    close $file
    set cells($name) [dict create h [expr {$ury - $lly}] diffc [lsort -real -index 0 $diffc] polyc [lsort -real -index 0 $polyc]]
    return $name
}

# strips by row, x, kind, finger w, l, contact nets left to right and gate nets
# Drain and source risers run up to the band above the row, gate risers down to the band
# below, and a rail net's riser ends on its stripe instead. A dummy has its gate and both
# contacts on one net, so LVS drops it as shorted.
set draws {}
set risers {}
proc strip {r x kind w l contacts gates} {
    global cells draws risers
    set params [dict create w $w l $l nf [llength $gates] guard 0 topc 0 botc 1]
    # short gates get their contact 0.1 um further out, clear of the drain and source pads
    if {$l < 0.4} {dict set params gate_to_polycont 0.32}
    set cell [gencell sg13_lv_$kind $params]
    if {[llength [dict get $cells($cell) diffc]] != [llength $contacts]} {error "$cell: contacts differ"}
    lappend draws $cell $r $x
    foreach c [dict get $cells($cell) diffc] net $contacts {
        lassign $c cx0 cy0 cx1 cy1
        set cx [expr {$x + ($cx0 + $cx1) / 2}]
        lappend risers $net $r $cx [expr {max($cy0, $cy1 - 0.45)}] up
        if {$cy1 - $cy0 < 0.4} {lappend risers $net $r $cx $cy1 short}
    }
    foreach c [dict get $cells($cell) polyc] net $gates {
        lassign $c cx0 cy0 cx1 cy1
        lappend risers $net $r [expr {$x + ($cx0 + $cx1) / 2}] [expr {($cy0 + $cy1) / 2}] down
    }
}

# xmnc beside xrref
strip long 19.4 nmos 4 30 {avss vpc} {vtn}

# vtn units xmnr, xmref and xmnbp in one strip, dummies at both ends
strip vtn 3.6 nmos 4 3 {avss avss r1 avss iref avss vbp vbp} {avss vtn vtn vtn vtn vtn vbp}

# NMOS load and cascode gate lines, each cascode beside its lower device
strip vtn 33.9 nmos 1.7 0.5 {vbn nbn} {vnc}
strip vtn 36.1 nmos 2 4 {nbn avss} {vbn}
strip vtn 41.8 nmos 0.5 3 {avss vncd} {vnc}
strip vtn 46.5 nmos 1.7 0.5 {vncd vnc} {vnc}

# power-down pull-downs and inverter
strip vtn 1.4 nmos 0.5 0.5 {npd avss} {pd}
strip vtn 28.6 nmos 2 0.5 {iref avss} {pd}
strip vtn 30.8 nmos 0.5 0.5 {vtn avss vbn} {pd pd}
strip vtn 48.7 nmos 0.5 0.5 {vnc avss} {pd}
strip cascode 13.0 pmos 1 0.5 {npd avdd} {pd}
strip cascode 16.0 pmos 0.5 0.5 {vpc avdd vbp} {npd npd}

# PMOS source units as two 5u fingers each, dummies at both ends, and xmtr1's one finger
# on a diffusion of its own beside them, a dummy at the outer end
strip source 1.4 pmos 5 4 {avdd avdd ptr} {avdd vbp}
strip source 16.4 pmos 5 4 {avdd avdd pbp avdd vnc avdd avdd} {avdd vbp vbp vbp vbp avdd}
# xmpbn1 as one 10u finger (see the cell), a dummy on its inner side
strip source 45.0 pmos 10 4 {avdd avdd pbn} {avdd vbp}

# cascodes above their sources
strip cascode 8.0 pmos 4 0.5 {ptr ibtr} {vpc}
strip cascode 23.6 pmos 4 0.5 {pbp vbp pbp} {vpc vpc}
strip cascode 31.6 pmos 4 0.5 {pbn vbn pbn} {vpc vpc}

# PMOS cascode gate, xmc in a well of its own
strip cascode 10.4 pmos 3.1 0.3 {avdd r1} {r1}
strip cascode 40.0 pmos 6 0.5 {r1 vpc r1 vpc r1 vpc r1 vpc r1 vpc r1 vpc} [lrepeat 11 vpc]

# xrref as five equal rppd bars in series, from the first bar's foot to the last one's head
set bar [gencell rppd {w 1 l 15.4 guard 0 bar 0}]
set heads [lsort -real -index 1 [dict get $cells($bar) polyc]]
proc head {i end} {
    global heads
    lassign [lindex $heads $end] cx0 cy0 cx1 cy1
    return [list [expr {1.4 + $i * 1.6 + ($cx0 + $cx1) / 2}] [expr {($cy0 + $cy1) / 2}]]
}
set links {}
for {set i 0} {$i < 5} {incr i} {
    lappend draws $bar long [expr {1.4 + $i * 1.6}]
    if {$i < 4} {lappend links long {*}[head $i [expr {1 - $i % 2}]]}
}
lappend risers vtn long {*}[head 0 0] down iref long {*}[head 4 1] up

# rows bottom up with their rail and the tracks below and above the devices, nets that
# share a track listed together
set rows {
    long     avss  {vtn}  {{iref vpc}}
    vtn      avss  {pd {vtn vbp vnc} vbn}  {{npd iref vbn vncd} {r1 vtn nbn vnc} vbp}
    source   avdd  {vbp}  {{ptr pbp vnc} pbn}
    cascode  avdd  {vpc {r1 pd npd}}  {vpc {ibtr r1} {ptr npd vbp pbn} {pbp vbn}}
}

# metal4 trunks, the ports' running to the top edge
set trunks {
    ibtr 7.6  ptr 10.0  r1 11.1  pd 13.3  npd 14.9  iref 18.5  vtn 22.9  pbp 25.3
    vbp 26.6  vbn 33.4  pbn 34.6  vnc 44.3  vpc 50.5
}
set ports {iref vtn vbn vnc vbp vpc ibtr pd avdd avss}

# row heights and places
set y 0
set rail ""
foreach {r rowrail below above} $rows {
    set h 0
    foreach {cell rr x} $draws {
        if {$rr eq $r} {set h [expr {max($h, [dict get $cells($cell) h])}]}
    }
    if {$rail ne "" && $rail ne $rowrail} {set y [expr {$y + $stripe + 2.0}]}
    set rail $rowrail
    set yd [expr {$y + $stripe + 0.6 + [llength $below] * 0.6}]
    set yt [expr {$yd + $h + 0.3 + [llength $above] * 0.6}]
    dict set row $r [dict create yb $y yd $yd h $h yt $yt rail $rail below $below above $above]
    set y $yt
}
set top [expr {$y + $stripe}]

proc tracky {r side net} {
    global row stripe
    set slots [dict get $row $r [expr {$side eq "g" ? "below" : "above"}]]
    set base [expr {$side eq "g" ? [dict get $row $r yb] + $stripe : [dict get $row $r yd] + [dict get $row $r h]}]
    set i 0
    foreach slot $slots {
        if {$net in $slot} {return [expr {$base + 0.45 + $i * 0.6}]}
        incr i
    }
    error "no track for $net in $r.$side"
}

# drawing
load abat_bias -silent
box values 0 0 0 0
foreach {cell r x} $draws {
    box position [snap $x] [snap [dict get $row $r yd]]
    getcell $cell
}

foreach {r x y} $links {
    set y [expr {[dict get $row $r yd] + $y}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 1.75}] [expr {$y + 0.15}]
}

# own well for xmc
# Its body is its source r1, so it sits in an nwell of its own, apart from the avdd well,
# with an ntap column on either side wired up to r1's track.
set cy [dict get $row cascode yd]
set wellbottom [expr {[dict get $row cascode yb] + $stripe + 1.5}]
rect nwell 38.0 $wellbottom 52.6 $top
foreach x {38.5 51.5} {
    tie ntap $x [expr {$wellbottom + 0.5}] [expr {$x + 0.6}] [expr {$cy + 6.0}]
    cut via1 [expr {$x + 0.3}] [expr {$cy + 5.6}]
    lappend risers r1 cascode [expr {$x + 0.3}] 5.6 up
}

# risers
set spans {}
foreach {net r x y dir} $risers {
    set y [expr {[dict get $row $r yd] + $y}]
    if {$dir eq "short"} {
        # metal1 grown upwards to the minimum area
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        continue
    }
    if {$net eq [dict get $row $r rail]} {
        set ys [expr {($dir eq "up" ? [dict get $row $r yt] : [dict get $row $r yb]) + $stripe / 2}]
        cut via1 $x $ys
    } else {
        set side [expr {$dir eq "up" ? "s" : "g"}]
        set ys [tracky $r $side $net]
        cut via2 $x $ys
        dict lappend spans $r.$side $net $x
    }
    # a riser stops at its contact, clear of the next pad
    if {$dir eq "up"} {
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$ys + 0.1}]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$ys - 0.1}] [expr {$x + 0.1}] $y
    }
}

# tracks, each from its first riser or trunk to its last
dict for {net x} $trunks {
    foreach band [dict keys $spans] {
        if {[dict exists [dict get $spans $band] $net]} {dict lappend spans $band $net $x}
    }
}
dict for {band pairs} $spans {
    lassign [split $band .] r side
    set ranges {}
    foreach net [lsort -unique [dict keys $pairs]] {
        set xs {}
        foreach {n x} $pairs {if {$n eq $net} {lappend xs $x}}
        set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set hi [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $lo + 0.6)}]
        set y [tracky $r $side $net]
        foreach {other olo ohi oy} $ranges {
            if {$oy == $y && $lo < $ohi + 0.3 && $olo < $hi + 0.3} {error "$band: $net meets $other"}
        }
        lappend ranges $net $lo $hi $y
        rect metal3 $lo [expr {$y - 0.15}] $hi [expr {$y + 0.15}]
    }
}

# trunks, with the ports' labels at the top edge
dict for {net x} $trunks {
    set ys {}
    dict for {band pairs} $spans {
        if {[dict exists $pairs $net]} {
            lassign [split $band .] r side
            set y [tracky $r $side $net]
            cut via3 $x $y 0.2
            lappend ys $y
        }
    }
    set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set hi [expr {$net in $ports ? $top : [tcl::mathfunc::max {*}$ys] + 0.2}]
    rect metal4 [expr {$x - 0.1}] $lo [expr {$x + 0.1}] $hi
    if {$net in $ports} {
        rect metal4 [expr {$x - 0.1}] [expr {$top - 0.4}] [expr {$x + 0.1}] $top
        label $net c metal4
    }
}

# rail stripes and wells
# Every row has a stripe below and above, and a column at the left edge joins the
# stripes of one stack. The top avdd stripe stops short of xmc's well.
set edge 36.6
set stacks {}
foreach {r rowrail below above} $rows {
    set kind [expr {$rowrail eq "avss" ? "ptap" : "ntap"}]
    foreach y [list [dict get $row $r yb] [dict get $row $r yt]] {
        set x1 [expr {$r eq "cascode" && $y == [dict get $row $r yt] ? $edge : $width}]
        tie $kind 0 $y $x1 [expr {$y + $stripe}]
        dict lappend stacks $rowrail $y
    }
}
dict for {rail ys} $stacks {
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + $stripe}]
    tie [expr {$rail eq "avss" ? "ptap" : "ntap"}] 0 $y0 $stripe $y1
    if {$rail eq "avdd"} {
        set ymid [dict get $row cascode yb]
        rect nwell -0.5 [expr {$y0 - 0.5}] [expr {$width + 0.5}] [expr {$ymid + $stripe + 0.5}]
        rect nwell -0.5 $ymid [expr {$edge + 0.4}] [expr {$y1 + 0.5}]
        box values 0.1 [snap [expr {$y1 - 0.5}]] 0.5 [snap [expr {$y1 - 0.1}]]
    } else {
        box values 0.1 [snap [expr {$y0 + 0.1}]] 0.5 [snap [expr {$y0 + 0.5}]]
    }
    label $rail c metal1
}

set i 1
foreach net $ports {
    port $net index $i
    incr i
}

select top cell
puts "abat_bias bbox [box values]"
save abat_bias
gds write abat_bias.gds
quit -noprompt
