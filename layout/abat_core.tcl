# abat_core: stage 1 and the trim DAC on the kit's device generators, placed in rows
# and wired on a fixed scheme: metal2 risers, metal3 tracks, metal4 trunks, metal5 jogs

# devices: instance, kind, total w, l, fingers, copies, drain, gate, source
set devices {
    xs1.xm1a    nmos  96   0.6  16  1   fa     xp     tail
    xs1.xm1b    nmos  96   0.6  16  1   fb     xn     tail
    xs1.xmt     nmos  4    3    1   9   tailu  vtn    avss
    xs1.xmpfa   pmos  60   4    12  1   fa     vbp    avdd
    xs1.xmpfb   pmos  60   4    12  1   fb     vbp    avdd
    xs1.xmpsa   pmos  28   2    5   1   fa     vcmfb  avdd
    xs1.xmpsb   pmos  28   2    5   1   fb     vcmfb  avdd
    xs1.xmca    pmos  56   0.5  10  1   o1a    vpc    fa
    xs1.xmcb    pmos  56   0.5  10  1   o1b    vpc    fb
    xs1.xmnca   nmos  12   0.5  2   1   o1a    vnc    na
    xs1.xmncb   nmos  12   0.5  2   1   o1b    vnc    nb
    xs1.xmna    nmos  14   4    7   1   na     vbn    avss
    xs1.xmnb    nmos  14   4    7   1   nb     vbn    avss
    xdac.xmg    nmos  24   0.6  4   1   g1     g1     tail
    xdac.xpg    pmos  10   4    1   1   g1     vbp    avdd
    xdac.xnb    nmos  2    8    1   2   ibtr   ibtr   avss
    xdac.xnv1   nmos  2    8    1   1   pv     ibtr   avss
    xdac.xnv2   nmos  2    8    1   1   g2     ibtr   avss
    xdac.xpv    pmos  8    8    1   1   pv     pv     avdd
    xdac.xpv2   pmos  8    8    1   1   g1     pv     avdd
    xdac.xm1    nmos  12   0.6  2   1   d1     g1     ts
    xdac.xm2    nmos  12   0.6  2   1   d2     g2     ts
    xdac.xmt    nmos  4    3    1   1   ts     vtn    avss
    xdac.xp1    pmos  30   3    5   1   d1     d1     avdd
    xdac.xp2    pmos  12   3    2   1   d2     d2     avdd
    xdac.xp1c   pmos  15   3    5   1   x      d1     avdd
    xdac.xp2c   pmos  6    3    1   1   q      d2     avdd
    xdac.xnqc   nmos  0.5  6    1   14  q      q      qm
    xdac.xnq    nmos  0.5  20   1   14  qm     qm     avss
    xdac.xnqc2  nmos  0.5  6    1   14  x      q      qo
    xdac.xnq2   nmos  0.5  20   1   14  qo     qm     avss
    xdac.xnrc   nmos  0.5  6    1   20  x      x      nref
    xdac.xnr    nmos  0.5  20   1   20  nref   nref   avss
    xdac.xsa    pmos  8    0.5  1   1   sum    t6b    fa
    xdac.xsb    pmos  8    0.5  1   1   sum    trim6  fb
    xdac.xd0    pmos  0.5  0.5  1   1   n0     trim0  avdd
    xdac.xt0    pmos  0.5  0.5  1   1   n0     t0b    sum
    xdac.xs0    nmos  0.5  20   1   1   c0     ng     avss
    xdac.xc0    nmos  0.5  6    1   1   n0     x      c0
    xdac.xtr    nmos  0.5  0.5  1   1   timer  pd     avss
    xdac.xtch   pmos  0.5  19   1   1   timer  vbp    avdd
    xdac.xtcap  pmos  12   3    2   1   avdd   timer  avdd
    xdac.xbn    nmos  0.5  0.5  1   1   bypass timer  avss
    xdac.xbp    pmos  1    0.5  1   1   bypass timer  avdd
    xdac.xfn    nmos  0.5  0.5  1   1   nref   bypass ng
}

# sink bits 1 to 5, halves a and b: sink units (one instance each in the cell), their
# cascode, side switch and sum switch; switch width by bit
foreach k {1 2 3 4 5} ws {0.5 0.5 1 2 4} {
    set half [expr {1 << ($k - 1)}]
    foreach h {a b} fold {fa fb} {
        lappend devices \
            xdac.xs$k$h nmos 0.5 20  1 $half c$k$h ng      avss \
            xdac.xc$k$h nmos 0.5 6   1 $half n$k$h x       c$k$h \
            xdac.xd$k$h pmos $ws 0.5 1 1     n$k$h trim$k  $fold \
            xdac.xt$k$h pmos $ws 0.5 1 1     n$k$h t${k}b  sum
    }
}

# pin inverters
foreach k {0 1 2 3 4 5 6} {
    lappend devices \
        xdac.xi${k}p pmos 0.5 0.3 1 1 t${k}b trim$k avdd \
        xdac.xi${k}n nmos 0.3 0.3 1 1 t${k}b trim$k avss
}

# resistors: instance, w, l, straight segments in series, ends
set resistors {
    xs1.xrt    1    12.6   3   tail  tailu
    xdac.xrv   1    176.6  4   g1    g2
    xdac.xrf   0.5  487    8   nref  ng
}

set ports {xp xn o1a o1b vcmfb vbp vpc vbn vnc vtn ibtr trim6 trim5 trim4 trim3 trim2 trim1 trim0 pd avdd avss}

# drawing rules of the scheme (um)
set pitch_track 0.6
set wire 0.3
set stripe 0.6
set gap_cell 1.0

foreach {name kind w l nf m d g s} $devices {
    dict set dev $name [dict create kind $kind w $w l $l nf $nf m $m d $d g $g s $s]
    dict set used $name 0
}
foreach {name w l n a b} $resistors {
    dict set res $name [dict create w $w l $l n $n a $a b $b]
}

proc snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

proc cut {layer x y {wx 0.3} {wy 0.3}} {
    rect $layer [expr {$x - $wx / 2}] [expr {$y - $wy / 2}] [expr {$x + $wx / 2}] [expr {$y + $wy / 2}]
}

# generated cells
# Each cell is drawn once by the kit's generator and its contacts and gate contacts are
# read back from the saved .mag, so the wiring follows the generator's own geometry.
proc readmag {cell} {
    set file [open $cell.mag]
    set section ""
    set diffc {}
    set polyc {}
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> section]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            set r [list [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
            if {$section in {ndiffc pdiffc}} {lappend diffc $r}
            if {$section eq "polycont"} {lappend polyc $r}
        }
    }
    close $file
    return [list $diffc $polyc]
}

proc gencell {type params} {
    global cells
    set name [string map {. p} "${type}_[join [dict values $params] _]"]
    if {[info exists cells($name)]} {return $name}
    load $name -silent
    box values 0 0 0 0
    sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] $params]
    save $name
    select top cell
    set bbox [box values]
    lassign [readmag $name] diffc polyc
    lassign $bbox llx lly urx ury
    set shift {}
    foreach group {diffc polyc} {
        set moved {}
        foreach r [set $group] {
            lassign $r x0 y0 x1 y1
            lappend moved [list [expr {$x0 - $llx}] [expr {$y0 - $lly}] [expr {$x1 - $llx}] [expr {$y1 - $lly}]]
        }
        set $group [lsort -real -index 0 $moved]
    }
    set cells($name) [dict create w [expr {$urx - $llx}] h [expr {$ury - $lly}] diffc $diffc polyc $polyc]
    return $name
}

# Narrow or short devices get their gate contact 0.1 um further out: at the kit's own
# distance its pads come within 0.16 um of the drain and source contacts (M1.b, M2.b).
proc mos {kind wf l nf} {
    set params [dict create w $wf l $l nf $nf guard 0 topc 0 botc 1]
    if {$wf < 0.5 || $l < 0.4} {dict set params gate_to_polycont 0.32}
    return [gencell sg13_lv_$kind $params]
}

# bare: the side left without via1, left (the generator's drain) or right
proc column {l m {bare {}}} {
    set params [dict create w 0.5 l $l nf 1 m $m guard 0 poverlap 1 viagate 0 topc 1 botc 1]
    if {$bare ne ""} {
        dict set params viadrn [expr {$bare eq "left" ? 0 : 100}]
        dict set params viasrc [expr {$bare eq "right" ? 0 : 100}]
    }
    return [gencell sg13_lv_nmos $params]
}

proc bar {w l} {
    return [gencell rppd [dict create w $w l $l guard 0 bar 0]]
}

# strips: fingers on one diffusion
# A strip is a list of finger owners, led by @net to name its first contact; neighbours
# share a contact, so each finger turns to meet the last one's net. "dum" is a dummy
# whose contacts and gate all take the shared net, so that LVS drops it as shorted.
proc strip {fingers} {
    global dev used
    set left ""
    if {[string index [lindex $fingers 0] 0] eq "@"} {
        set left [string range [lindex $fingers 0] 1 end]
        set fingers [lrange $fingers 1 end]
    }
    set real [lsearch -all -inline -not -exact $fingers dum]
    set first [lindex $real 0]
    set next [lindex $real 1]
    set d [dict get $dev $first d]
    set s [dict get $dev $first s]
    if {$left ne ""} {
    } elseif {$next ne "" && $s ni [list [dict get $dev $next d] [dict get $dev $next s]]} {
        set left $s
    } else {
        set left $d
    }
    set contacts {}
    set gates {}
    set pending 0
    set spec ""
    foreach f $fingers {
        if {$f eq "dum"} {
            incr pending
            continue
        }
        set d [dict get $dev $f d]
        set s [dict get $dev $f s]
        if {$contacts eq ""} {
            for {set i 0} {$i <= $pending} {incr i} {lappend contacts $left}
            for {set i 0} {$i < $pending} {incr i} {lappend gates $left}
            set pending 0
        } elseif {$pending > 0} {
            error "dummy inside strip at $f"
        }
        set here [lindex $contacts end]
        if {$here eq $d} {
            lappend contacts $s
        } elseif {$here eq $s} {
            lappend contacts $d
        } else {
            error "strip break: $here against $f ($d $s)"
        }
        lappend gates [dict get $dev $f g]
        dict incr used $f
        set this [list [dict get $dev $f kind] [snap [expr {double([dict get $dev $f w]) / [dict get $dev $f nf]}]] [dict get $dev $f l]]
        if {$spec ne "" && $spec ne $this} {error "strip of mixed devices at $f"}
        set spec $this
    }
    for {set i 0} {$i < $pending} {incr i} {
        lappend contacts [lindex $contacts end]
        lappend gates [lindex $contacts end]
    }
    lassign $spec kind wf l
    set cell [mos $kind $wf $l [llength $gates]]
    return [list $cell $contacts $gates]
}

# rows
# A row is a rail stripe, a band of gate tracks, the devices, a band of drain and source
# tracks and the next rail stripe. Risers reach the band's track of their net, or the
# stripe when the net is the rail.
set rows {}
proc row {stack name items} {
    global rows rowdef
    lappend rows $name
    dict set rowdef $name [dict create stack $stack items $items]
}

proc pattern {letters map} {
    set fingers {}
    foreach c [split $letters ""] {lappend fingers [dict get $map $c]}
    return $fingers
}

set pair {A xs1.xm1a B xs1.xm1b G xdac.xmg}
set quad1 [pattern AABBBBAAGGAABBBBAA $pair]
set quad2 [pattern BBAAAABBGGBBAAAABB $pair]
set fixed {A xs1.xmpfa B xs1.xmpfb}
set steered {A xs1.xmpsa B xs1.xmpsb}
set loads {A xs1.xmna B xs1.xmnb}

proc times {n f} {return [lrepeat $n $f]}

# stack n: stage 1's NMOS and the DAC's NMOS bias
row n quad1 [list \
    [list strip dum xdac.xm1 dum] [list strip @tail dum {*}$quad1 dum] [list strip dum xdac.xm2 dum] \
    [list strip dum {*}[pattern ABBAABB $loads] dum] \
    [list strip xs1.xmnca xs1.xmnca] [list strip xs1.xmncb xs1.xmncb]]
row n quad2 [list \
    [list strip dum xdac.xm2 dum] [list strip @tail dum {*}$quad2 dum] [list strip dum xdac.xm1 dum] \
    [list strip dum {*}[pattern BAABBAA $loads] dum] \
    [list strip xdac.xi0n xdac.xi1n] [list strip xdac.xi2n xdac.xi3n] \
    [list strip xdac.xi4n xdac.xi5n] [list strip xdac.xi6n]]
row n tail [list \
    [list strip dum xdac.xmt {*}[times 4 xs1.xmt]] [list res xs1.xrt] [list strip {*}[times 5 xs1.xmt] dum] \
    [list strip xdac.xnv1 xdac.xnb xdac.xnb xdac.xnv2] \
    [list strip xdac.xtr xdac.xbn] [list strip xdac.xfn]]

# stack a: the sink array with the resistors folded beside it
row a array [list [list res xdac.xrv] [list array] [list res xdac.xrf]]

# stack p: every PMOS
row p fixed1 [list [list strip @avdd dum {*}[pattern AABBBBAAAABB $fixed] dum] \
    [list strip {*}[times 10 xs1.xmca]] [list strip {*}[times 10 xs1.xmcb]]]
row p fixed2 [list [list strip @avdd dum {*}[pattern BBAAAABBBBAA $fixed] dum] \
    [list strip dum {*}[times 5 xdac.xp1c] dum]]
row p steered [list [list strip dum {*}[pattern ABBAABBAAB $steered] dum] \
    [list strip dum {*}[times 5 xdac.xp1] {*}[times 2 xdac.xp2] xdac.xp2c dum] [list strip xdac.xtch]]
set switches [list [list strip xdac.xpv xdac.xpv2] [list strip xdac.xpg] \
    [list strip xdac.xi6p] [list strip xdac.xsa xdac.xsb] [list strip xdac.xi0p] [list strip xdac.xd0 xdac.xt0]]
foreach k {1 2 3 4 5} {
    lappend switches [list strip xdac.xi${k}p] [list strip xdac.xd${k}a xdac.xt${k}a xdac.xt${k}b xdac.xd${k}b]
}
lappend switches [list strip xdac.xtcap xdac.xtcap] [list strip xdac.xbp]
row p switches $switches

# stacks, bottom up, each as wide as the widest: rail, tap and well
set stacks {a n p}
set stackdef {
    a {rail avss tap psd tapc psc well {}}
    n {rail avss tap psd tapc psc well {}}
    p {rail avdd tap nsd tapc nsc well nwell}
}

# sink array
# Two sink columns face a central substrate tie, each with its cascode column beyond a
# channel of metal3 trunks and a second channel outside it. Every column holds one cell
# for each gate net, with a dummy at the array's pitch at either end, and its cells sit
# a free pitch apart: bottom up, the q mirror, the 32 rows of ng units and the reference
# units in a sink column. Cascode units sit half a pitch off the sinks so that the
# jumpers of the two sides of a channel never meet. A net that joins the two sink
# channels and nothing else crosses the array on metal4.

# ng rows, bottom up
# The left column has a units on even rows and b units on odd rows, each pair of rows
# at one distance from the centre holding one bit. The right column repeats its order
# upside down, so every half of bits 2 to 5 has its centroid on the array's centre, and
# those of bits 4 and 5 also on each column's own. Bit 1's halves face each other
# across the tie in the row below the centre, bit 0 and a dummy in the row above.
proc ngleft {} {
    set rows [lrepeat 32 {}]
    set i 0
    foreach k {5 5 4 4 5 5 2 3 3 5 5 4 4 5 5} {
        foreach y [list [expr {14 - $i}] [expr {17 + $i}]] {
            lset rows $y c$k[expr {$y % 2 ? "b" : "a"}]
        }
        incr i
    }
    lset rows 15 c1b
    lset rows 16 c0
    return $rows
}

proc ngright {} {
    set rows [lreverse [ngleft]]
    lset rows 15 c1a
    lset rows 16 dum
    return $rows
}

proc sinkname {net} {
    if {$net eq "dum"} {return dum}
    if {$net eq "c0"} {return xdac.xs0}
    return xdac.xs[string range $net 1 end]
}

# cascodes: the a halves, bit 1b and bit 0 on the left, so that bits 0 and 1 keep their
# drains in one channel
proc arrayplan {} {
    set q {}
    set qc {}
    for {set i 0} {$i < 7} {incr i} {
        lappend q xdac.xnq xdac.xnq2
        lappend qc xdac.xnqc xdac.xnqc2
    }
    foreach side {left right} rows [list [ngleft] [ngright]] h {a b} one {xdac.xc1b xdac.xc1a} {
        set ng {}
        foreach net $rows {lappend ng [sinkname $net]}
        set casc {}
        foreach k {5 4 3 2} {
            lappend casc {*}[lrepeat [expr {1 << ($k - 1)}] xdac.xc$k$h]
        }
        lappend casc $one
        if {$side eq "left"} {lappend casc xdac.xc0}
        lappend casc {*}[lrepeat 10 xdac.xnrc]
        dict set plan $side sinks [list [list qm [list dum {*}$q dum]] \
            [list ng [list dum {*}$ng dum]] \
            [list nref [list dum {*}[lrepeat 10 xdac.xnr] dum]]]
        dict set plan $side casc [list [list x [list dum {*}$casc dum]] [list q [list dum {*}$qc dum]]]
    }
    return $plan
}

# units of one column, each as its left and right net; left names the terminal drawn left
proc unitlist {segments left} {
    global dev used
    set out {}
    foreach segment $segments {
        lassign $segment gate list
        set nets {}
        foreach u $list {
            if {$u eq "dum"} {
                lappend nets dum
                continue
            }
            dict incr used $u
            set d [dict get $dev $u d]
            set s [dict get $dev $u s]
            if {[dict get $dev $u g] ne $gate} {error "$u gate is not $gate"}
            lappend nets [expr {$left eq "d" ? [list $d $s] : [list $s $d]}]
        }
        lappend out [list $gate $nets]
    }
    return $out
}

proc sides {columns index} {
    set nets {}
    foreach segments $columns {
        foreach segment $segments {
            foreach pair [lindex $segment 1] {
                if {$pair ne "dum"} {lappend nets [lindex $pair $index]}
            }
        }
    }
    return [lsort -unique $nets]
}

proc channel {x nets} {
    global chantrunk
    set i 0
    foreach net $nets {
        dict set chantrunk $net [expr {$x + 0.2 + $i * 0.5}]
        incr i
    }
    return [expr {$x + [llength $nets] * 0.5 + 0.4}]
}

# one column of segments at x; phase 0 for sinks, half a pitch for cascodes
# A dummy shares its cell's gate and has both contacts tied on metal1 to a gate strip
# beside it, so that LVS drops it as shorted: a dummy with a gate of its own would need
# a free pitch. Sink sources reach the central tie on metal1.
proc drawcolumn {r x l segments phase channels {xtie 0}} {
    global cells draws arrayitems
    set pitch 0.94
    set k 0
    set top 0
    set n [llength $segments]
    set j 0
    foreach segment $segments {
        lassign $segment gate nets
        set offset [expr {($j - ($n - 1) / 2.0) * ($l > 10 ? 2.0 : 0.8)}]
        incr j
        set bare {}
        if {[lindex $channels 0] eq "tie"} {set bare left}
        if {[lindex $channels 1] eq "tie"} {set bare right}
        set cell [column $l [llength $nets] $bare]
        set info $cells($cell)
        set diffc [lsort -real -index 1 [dict get $info diffc]]
        set polyc [lsort -real -index 1 [dict get $info polyc]]
        if {[llength $polyc] != [llength $nets] + 1} {error "$cell: gate strips differ from its units"}
        set first [expr {([lindex $diffc 0 1] + [lindex $diffc 0 3]) / 2}]
        set y [expr {0.6 + $phase + $k * $pitch - $first}]
        lappend draws [list $cell $x $r $y]
        set i 0
        foreach pair $nets {
            set units [lsort -real -index 0 [lrange $diffc [expr {2 * $i}] [expr {2 * $i + 1}]]]
            if {$pair eq "dum"} {
                lassign [lindex $polyc [expr {$i == 0 ? 0 : $i + 1}]] - sy0 - sy1
                foreach c $units grow {{0.07 0.3} {0.3 0.07}} chan $channels {
                    lassign $c cx0 cy0 cx1 cy1
                    set px0 [expr {$x + $cx0 - [lindex $grow 0]}]
                    set px1 [expr {$x + $cx1 + [lindex $grow 1]}]
                    lappend arrayitems [list patch metal1 $px0 [expr {$y + min($cy0, $sy0)}] \
                        $px1 [expr {$y + max($cy1, $sy1)}]]
                    # an unwired via pad is under M2.d's area
                    if {$chan ne "tie"} {
                        set cy [expr {$y + ($cy0 + $cy1) / 2}]
                        lappend arrayitems [list patch metal2 $px0 [expr {$cy - 0.22}] $px1 [expr {$cy + 0.22}]]
                    }
                }
                incr i
                continue
            }
            foreach c $units net $pair chan $channels {
                lassign $c cx0 cy0 cx1 cy1
                set cx [expr {$x + ($cx0 + $cx1) / 2}]
                set cy [expr {$y + ($cy0 + $cy1) / 2}]
                if {$chan eq "tie"} {
                    if {$net ne "avss"} {error "array: $net on the tie side"}
                    lappend arrayitems [list tie $cx $cy $xtie]
                } else {
                    lappend arrayitems [list jumper $net $cx $cy [dict get $chan $net]]
                }
            }
            incr i
        }
        set bar [lindex $polyc end]
        lassign $bar bx0 by0 bx1 by1
        set rx [expr {$x + ($bx0 + $bx1) / 2 + $offset}]
        set ry [expr {$y + ($by0 + $by1) / 2}]
        lappend arrayitems [list gatevia $rx $ry]
        conn $gate $r.s $rx $r [expr {$ry - 0.15}] up
        set top [expr {max($top, $y + [dict get $info h])}]
        incr k [expr {[llength $nets] + 1}]
    }
    return $top
}

# Trunk order in a sink channel: nref and qm leave it on metal4, so they take the places
# that the fold and tail trunks above leave free, after the first few trunks.
proc sinkchannel {nets after} {
    set rest [lsearch -all -inline -not -regexp $nets {^(nref|qm)$}]
    return [linsert $rest $after nref qm]
}

proc arrayrow {r x0} {
    global cells chantrunk arrayitems
    set plan [arrayplan]
    set sinkl [unitlist [dict get $plan left sinks] d]
    set sinkr [unitlist [dict get $plan right sinks] s]
    set casl [unitlist [dict get $plan left casc] d]
    set casr [unitlist [dict get $plan right casc] s]
    set ws [dict get $cells([column 20 16 right]) w]
    set wc [dict get $cells([column 6 16]) w]
    set chantrunk {}

    set x $x0
    set x [channel $x [sides [list $casl] 0]]
    set chnl $chantrunk
    set xcl $x
    set x [expr {$x + $wc + 0.4}]
    set chantrunk {}
    set x [channel $x [sinkchannel [lsort -unique [concat [sides [list $casl] 1] [sides [list $sinkl] 0]]] 7]]
    set chl $chantrunk
    set xsl $x
    set x [expr {$x + $ws + 0.9}]
    set xmid $x
    set x [expr {$x + 0.9}]
    set xsr $x
    set x [expr {$x + $ws + 0.4}]
    set chantrunk {}
    set x [channel $x [sinkchannel [lsort -unique [concat [sides [list $sinkr] 1] [sides [list $casr] 0]]] 3]]
    set chr $chantrunk
    set xcr $x
    set x [expr {$x + $wc + 0.4}]
    set chantrunk {}
    set x [channel $x [sides [list $casr] 1]]
    set chnr $chantrunk

    set top 0
    set top [expr {max($top, [drawcolumn $r $xcl 6 $casl 0.47 [list $chnl $chl]])}]
    set top [expr {max($top, [drawcolumn $r $xsl 20 $sinkl 0 [list $chl tie] $xmid])}]
    set top [expr {max($top, [drawcolumn $r $xsr 20 $sinkr 0 [list tie $chr] $xmid])}]
    set top [expr {max($top, [drawcolumn $r $xcr 6 $casr 0.47 [list $chr $chnr]])}]
    # substrate ties at the centre, at the row's right end and beside the left sink
    # column, under the channel's metal3 trunks: the row's left edge lies 26 um from the
    # column's far end, and LU.b wants every part of N+Activ within 20 um of a tie
    lappend arrayitems [list mid $xmid] [list mid [expr {$x + 0.3}]] [list mid [expr {$xsl - 0.7}]]
    foreach chan [list $chnl $chl $chr $chnr] {
        dict for {net tx} $chan {lappend arrayitems [list trunk $net $tx]}
    }
    return [list [expr {$x + 0.6 - $x0}] [expr {$top + 0.3}]]
}

# x placement
set conns {}
proc conn {net band x row y dir} {
    global conns
    lappend conns [list $net $band $x $row $y $dir]
}

set blockw 0
set draws {}
set arrayitems {}
set extras {}
set links {}
foreach r $rows {
    set stack [dict get $rowdef $r stack]
    set rail [dict get $stackdef $stack rail]
    set x0 [expr {$stripe + 0.8}]
    set x $x0
    set h 0
    foreach item [dict get $rowdef $r items] {
        set kind [lindex $item 0]
        if {$kind eq "array"} {
            lassign [arrayrow $r $x] wa h
            set x [expr {$x + $wa + $gap_cell}]
        } elseif {$kind eq "strip"} {
            lassign [strip [lrange $item 1 end]] cell contacts gates
            set info $cells($cell)
            if {[llength [dict get $info diffc]] != [llength $contacts] || [llength [dict get $info polyc]] != [llength $gates]} {
                error "$cell: contacts or gates differ from the strip"
            }
            foreach c [dict get $info diffc] net $contacts {
                lassign $c cx0 cy0 cx1 cy1
                conn $net $r.s [expr {$x + ($cx0 + $cx1) / 2}] $r [expr {max($cy0, $cy1 - 0.45)}] up
                if {$cy1 - $cy0 < 0.4} {
                    lappend extras [list metal1 [expr {$x + ($cx0 + $cx1) / 2}] $cy1 $r]
                }
            }
            foreach c [dict get $info polyc] net $gates {
                lassign $c cx0 cy0 cx1 cy1
                conn $net $r.g [expr {$x + ($cx0 + $cx1) / 2}] $r [expr {($cy0 + $cy1) / 2}] down
            }
            lappend draws [list $cell $x $r 0]
            set h [expr {max($h, [dict get $info h])}]
            set x [expr {$x + [dict get $info w] + $gap_cell}]
        } elseif {$kind eq "res"} {
            set name [lindex $item 1]
            set n [dict get $res $name n]
            set seg [expr {double([dict get $res $name l]) / $n}]
            if {abs($seg - [snap $seg]) > 1e-6} {error "$name: segment length $seg is off grid"}
            set cell [bar [dict get $res $name w] [snap $seg]]
            set info $cells($cell)
            set ends [lsort -real -index 1 [dict get $info polyc]]
            set prev [dict get $res $name a]
            for {set i 0} {$i < $n} {incr i} {
                set next [expr {$i == $n - 1 ? [dict get $res $name b] : "$name.$i"}]
                # An even count starts at the top, so that both ends reach the top band:
                # every net they join is wired above the array.
                lassign [expr {($i + $n) % 2 ? [list $prev $next] : [list $next $prev]}] bottom top
                foreach c $ends net [list $bottom $top] band [list $r.g $r.s] dir {down up} {
                    lassign $c cx0 cy0 cx1 cy1
                    set cx [expr {$x + ($cx0 + $cx1) / 2}]
                    set cy [expr {($cy0 + $cy1) / 2}]
                    if {$net in [list [dict get $res $name a] [dict get $res $name b]]} {
                        conn $net $band $cx $r $cy $dir
                    } elseif {[dict exists $links $net]} {
                        dict lappend links $net $cx
                    } else {
                        dict set links $net [list $r $cy $cx]
                    }
                }
                lappend draws [list $cell $x $r 0]
                set x [expr {$x + [dict get $info w] + 0.6}]
                set prev $next
            }
            dict incr used $name
            set h [expr {max($h, [dict get $info h])}]
            set x [expr {$x - 0.6 + $gap_cell}]
        }
    }
    dict set rowdef $r h $h
    set width [expr {$x - $gap_cell + 0.8 + $stripe}]
    puts "row $r: [format %.1f $width] um"
    set blockw [expr {max($blockw, $width)}]
}

# every device drawn as often as the cells say
foreach name [dict keys $dev] {
    set want [expr {[dict get $dev $name nf] * [dict get $dev $name m]}]
    if {[dict get $used $name] != $want} {
        error "$name: [dict get $used $name] fingers drawn, $want in the cell"
    }
}
foreach name [dict keys $res] {
    if {![dict exists $used $name]} {error "$name not drawn"}
}

# trunks
# A channel trunk of the array leaves it on metal4 when its net is wired elsewhere too;
# any other net found in two bands, or a port, gets a metal4 trunk near its risers.
proc railof {r} {
    global rowdef stackdef
    return [dict get $stackdef [dict get $rowdef $r stack] rail]
}

set bands {}
foreach c $conns {
    lassign $c net band x r y dir
    if {$net eq [railof $r]} continue
    dict lappend bands $band $net $x
}
proc bandsof {net} {
    global bands
    set out {}
    dict for {band pairs} $bands {
        if {[dict exists $pairs $net] || $net in [dict keys $pairs]} {lappend out $band}
    }
    return $out
}

set chancount {}
foreach item $arrayitems {
    if {[lindex $item 0] eq "trunk"} {dict incr chancount [lindex $item 1]}
}
# A net that leaves the array for one band only jogs on metal5 to a trunk of its own;
# one that only joins the two sink channels crosses the array on metal4.
set trunks {}
set taken {}
set jogs {}
set crossings {}
foreach item $arrayitems {
    lassign $item kind net x
    if {$kind ne "trunk"} continue
    if {[bandsof $net] eq "" && [dict get $chancount $net] > 1 && $net ni $ports} {
        dict lappend crossings $net $x
    } elseif {[llength [bandsof $net]] == 1 && [dict get $chancount $net] == 1 && $net ni $ports} {
        dict set jogs $net $x
        lappend taken $x
    } elseif {[bandsof $net] ne "" || [dict get $chancount $net] > 1 || $net in $ports} {
        dict lappend trunks $net [list $x chan]
        lappend taken $x
        if {"array.s" ni [bandsof $net]} {
            dict lappend bands array.s $net $x
        }
    }
}

# tracks: greedy slots per band, each net spanning its risers and its trunks
proc assign {band} {
    global bands trunks tracks slots
    set pairs [dict get $bands $band]
    set spans {}
    foreach net [lsort -unique [dict keys [dict create {*}$pairs]]] {
        set xs {}
        foreach {n x} $pairs {if {$n eq $net} {lappend xs $x}}
        if {[dict exists $trunks $net]} {
            foreach t [dict get $trunks $net] {lappend xs [lindex $t 0]}
        }
        set lo [tcl::mathfunc::min {*}$xs]
        set hi [expr {max([tcl::mathfunc::max {*}$xs], $lo + 0.3)}]
        lappend spans [list $net $lo $hi]
    }
    set ends {}
    set length 0
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net lo hi
        set slot 0
        while {$slot < [llength $ends] && [lindex $ends $slot] + 0.65 > $lo} {incr slot}
        if {$slot == [llength $ends]} {lappend ends $hi} else {lset ends $slot $hi}
        dict set tracks $band $net [list $slot $lo $hi]
        set length [expr {$length + $hi - $lo}]
    }
    dict set slots $band [llength $ends]
    return [list [llength $ends] $length]
}

proc freeat {t} {
    global taken
    for {set i 0} {1} {incr i} {
        set x [expr {round($t / 0.6 + ($i % 2 ? ($i + 1) / 2 : -$i / 2)) * 0.6}]
        set free 1
        foreach other $taken {if {abs($other - $x) < 0.55} {set free 0}}
        if {$free} {return $x}
    }
}

# Each other trunk is tried at each of its risers, twice over, and kept where its
# bands need the fewest slots, then the least track length. The fold nodes, the tail and
# the inputs take the least length first, for their capacitance.
set quiet {fa fb tail xp xn}
set auto {}
foreach net [lsort [dict keys [dict create {*}[concat {*}[dict values $bands]]]]] {
    if {[dict exists $trunks $net]} continue
    if {[llength [bandsof $net]] > 1 || $net in $ports || [dict exists $jogs $net]} {lappend auto $net}
}
foreach pass {1 2} {
    foreach net $auto {
        if {[dict exists $trunks $net]} {
            set taken [lsearch -all -inline -not -exact $taken [lindex [dict get $trunks $net] 0 0]]
        }
        set best {}
        foreach band [bandsof $net] {
            foreach {n x} [dict get $bands $band] {
                if {$n ne $net} continue
                dict set trunks $net [list [list [freeat $x] auto]]
                set count 0
                set length 0
                foreach b [bandsof $net] {
                    lassign [assign $b] bandslots bandlength
                    incr count $bandslots
                    set length [expr {$length + $bandlength}]
                }
                set cost [expr {$net in $quiet ? $length + $count / 1000.0 : $count * 1000 + $length}]
                if {$best eq "" || $cost < [lindex $best 1]} {set best [list [dict get $trunks $net] $cost]}
            }
        }
        dict set trunks $net [lindex $best 0]
        lappend taken [lindex $best 0 0 0]
    }
}
set tracks {}
set slots {}
foreach band [dict keys $bands] {assign $band}

# y placement
proc bandheight {band} {
    global slots pitch_track
    if {![dict exists $slots $band]} {return 0.3}
    return [expr {0.9 + ([dict get $slots $band] - 1) * $pitch_track}]
}

set stacktop {}
set y 0
foreach stack $stacks {
    # a stack on the same rail shares the last one's stripe; a well keeps 2 um clear
    set below [lindex $stacks [expr {[lsearch $stacks $stack] - 1}]]
    if {$below ne "" && [dict get $stackdef $below rail] ne [dict get $stackdef $stack rail]} {
        set y [expr {$y + $stripe + 2.0}]
    }
    dict set stackdef $stack y $y
    foreach r $rows {
        if {[dict get $rowdef $r stack] ne $stack} continue
        set yd [expr {$y + $stripe + [bandheight $r.g] + 0.3}]
        set ytop [expr {$yd + [dict get $rowdef $r h] + [bandheight $r.s]}]
        dict set rowdef $r yb $y
        dict set rowdef $r yd $yd
        dict set rowdef $r yt $ytop
        puts "row $r: y [format %.2f $y] to [format %.2f $ytop]"
        set y $ytop
    }
    dict set stacktop $stack $y
}

proc tracky {band net} {
    global tracks rowdef pitch_track stripe
    lassign [split $band .] r side
    set slot [lindex [dict get $tracks $band $net] 0]
    if {$side eq "g"} {
        return [expr {[dict get $rowdef $r yb] + $stripe + 0.45 + $slot * $pitch_track}]
    }
    return [expr {[dict get $rowdef $r yd] + [dict get $rowdef $r h] + 0.45 + $slot * $pitch_track}]
}

# drawing
load abat_core -silent
box values 0 0 0 0
foreach d $draws {
    lassign $d cell x r y
    box position [snap $x] [snap [expr {[dict get $rowdef $r yd] + $y}]]
    getcell $cell
}

# resistor links between neighbouring segments
dict for {net link} $links {
    lassign $link r y x0 x1
    set y [expr {[dict get $rowdef $r yd] + $y}]
    rect metal2 [expr {$x0 - 0.15}] [expr {$y - 0.15}] [expr {$x1 + 0.15}] [expr {$y + 0.15}]
}

# short contacts: metal1 grown upwards to the minimum area
foreach e $extras {
    lassign $e layer x ytop r
    set y [expr {[dict get $rowdef $r yd] + $ytop}]
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# risers
foreach c $conns {
    lassign $c net band x r y dir
    set y [expr {[dict get $rowdef $r yd] + $y}]
    set h 0.1
    if {$net eq [railof $r]} {
        set ys [expr {($dir eq "up" ? [dict get $rowdef $r yt] : [dict get $rowdef $r yb]) + $stripe / 2}]
        cut via1 $x $ys
    } else {
        set ys [tracky $band $net]
        cut via2 $x $ys
    }
    if {$dir eq "up"} {
        rect metal2 [expr {$x - $h}] $y [expr {$x + $h}] [expr {$ys + $h}]
    } else {
        rect metal2 [expr {$x - $h}] [expr {$ys - $h}] [expr {$x + $h}] $y
    }
}

# tracks
dict for {band nets} $tracks {
    dict for {net span} $nets {
        lassign $span slot lo hi
        set y [tracky $band $net]
        rect metal3 [expr {$lo - $wire / 2}] [expr {$y - $wire / 2}] [expr {$hi + $wire / 2}] [expr {$y + $wire / 2}]
    }
}

# array: jumpers, channel trunks, ties
set arow [dict get $rowdef array]
set ayd [dict get $arow yd]
set atop [expr {$ayd + [dict get $arow h] - 0.2}]
set chanlow {}
set chanhigh {}
foreach item $arrayitems {
    switch [lindex $item 0] {
        jumper {
            lassign $item - net cx cy tx
            set cy [expr {$ayd + $cy}]
            rect metal2 [expr {min($cx, $tx) - 0.15}] [expr {$cy - 0.1}] [expr {max($cx, $tx) + 0.15}] [expr {$cy + 0.1}]
            cut via2 $tx $cy 0.2 0.2
            if {![dict exists $chanlow $tx] || [dict get $chanlow $tx] > $cy} {dict set chanlow $tx $cy}
            if {![dict exists $chanhigh $tx] || [dict get $chanhigh $tx] < $cy} {dict set chanhigh $tx $cy}
        }
        gatevia {
            lassign $item - x y
            set y [expr {$ayd + $y}]
            rect metal1 [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$y + 0.13}]
            cut via1 $x $y 0.2 0.2
        }
        tie {
            lassign $item - cx cy tx
            set cy [expr {$ayd + $cy}]
            rect metal1 [expr {min($cx, $tx)}] [expr {$cy - 0.18}] [expr {max($cx, $tx)}] [expr {$cy + 0.18}]
        }
        patch {
            lassign $item - layer x0 y0 x1 y1
            rect $layer $x0 [expr {$ayd + $y0}] $x1 [expr {$ayd + $y1}]
        }
        mid {
            lassign $item - x
            set tap [dict get $stackdef a tap]
            rect $tap [expr {$x - 0.3}] [dict get $arow yb] [expr {$x + 0.3}] [expr {[dict get $arow yt] + $stripe}]
            rect [dict get $stackdef a tapc] [expr {$x - 0.15}] [expr {[dict get $arow yb] + 0.15}] [expr {$x + 0.15}] [expr {[dict get $arow yt] + $stripe - 0.15}]
            rect metal1 [expr {$x - 0.3}] [dict get $arow yb] [expr {$x + 0.3}] [expr {[dict get $arow yt] + $stripe}]
        }
    }
}

# crossings below the jogs
set crossy {}
set i [dict size $jogs]
foreach net [dict keys $crossings] {
    dict set crossy $net [expr {$atop - 1.6 - 0.6 * $i}]
    incr i
}
foreach item $arrayitems {
    lassign $item kind net x
    if {$kind ne "trunk"} continue
    set lo [expr {[dict get $chanlow $x] - 0.15}]
    set hi [expr {$atop + 0.05}]
    if {[dict exists $crossy $net]} {
        set lo [expr {min([dict get $chanlow $x], [dict get $crossy $net]) - 0.15}]
        set hi [expr {max([dict get $chanhigh $x], [dict get $crossy $net]) + 0.15}]
        cut via3 $x [dict get $crossy $net] 0.2 0.2
    }
    rect metal3 [expr {$x - 0.1}] $lo [expr {$x + 0.1}] $hi
}
dict for {net xs} $crossings {
    set y [dict get $crossy $net]
    rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.1}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.1}]
}

# metal4 trunks
set labelled {}
dict for {net list} $trunks {
    foreach t $list {
        lassign $t x kind
        set ys {}
        if {$kind eq "chan"} {
            lappend ys [expr {$atop - 0.1}]
            cut via3 $x [expr {$atop - 0.1}] 0.2 0.2
        }
        if {[dict exists $jogs $net]} {
            set xc [dict get $jogs $net]
            set yj [expr {$atop - 1.0 - 0.6 * [lsearch [dict keys $jogs] $net]}]
            lappend ys $yj
            rect metal4 [expr {$xc - 0.15}] [expr {$yj - 0.25}] [expr {$xc + 0.15}] [expr {$yj + 0.25}]
            cut via3 $xc $yj 0.2 0.2
            cut via4 $xc $yj 0.2 0.2
            rect metal5 [expr {min($xc, $x) - 0.15}] [expr {$yj - 0.15}] [expr {max($xc, $x) + 0.15}] [expr {$yj + 0.15}]
            cut via4 $x $yj 0.2 0.2
        }
        dict for {band nets} $tracks {
            if {[dict exists $nets $net]} {
                set y [tracky $band $net]
                lappend ys $y
                cut via3 $x $y 0.2 0.2
            }
        }
        set lo [tcl::mathfunc::min {*}$ys]
        set hi [tcl::mathfunc::max {*}$ys]
        rect metal4 [expr {$x - 0.1}] [expr {$lo - 0.2}] [expr {$x + 0.1}] [expr {max($hi, $lo + 0.5) + 0.2}]
        if {$net in $ports && $net ni $labelled} {
            box values [snap [expr {$x - 0.1}]] [snap [expr {$hi}]] [snap [expr {$x + 0.1}]] [snap [expr {$hi + 0.2}]]
            label $net c metal4
            lappend labelled $net
        }
    }
}

# rail stripes, straps and wells
foreach stack $stacks {
    set xa 0
    set xb $blockw
    set y0 [dict get $stackdef $stack y]
    set y1 [expr {[dict get $stacktop $stack] + $stripe}]
    set tap [dict get $stackdef $stack tap]
    set tapc [dict get $stackdef $stack tapc]
    set ys [list $y0]
    foreach r $rows {
        if {[dict get $rowdef $r stack] eq $stack} {lappend ys [dict get $rowdef $r yt]}
    }
    foreach y $ys {
        rect $tap $xa $y $xb [expr {$y + $stripe}]
        rect $tapc [expr {$xa + 0.15}] [expr {$y + 0.15}] [expr {$xb - 0.15}] [expr {$y + $stripe - 0.15}]
        rect metal1 $xa $y $xb [expr {$y + $stripe}]
    }
    foreach x [list $xa [expr {$xb - $stripe}]] {
        rect $tap $x $y0 [expr {$x + $stripe}] $y1
        rect $tapc [expr {$x + 0.15}] [expr {$y0 + 0.15}] [expr {$x + $stripe - 0.15}] [expr {$y1 - 0.15}]
        rect metal1 $x $y0 [expr {$x + $stripe}] $y1
    }
    if {[dict get $stackdef $stack well] ne ""} {
        rect [dict get $stackdef $stack well] [expr {$xa - 0.5}] [expr {$y0 - 0.5}] [expr {$xb + 0.5}] [expr {$y1 + 0.5}]
    }
    set rail [dict get $stackdef $stack rail]
    if {$rail ni $labelled} {
        box values [snap [expr {$xa + 0.1}]] [snap [expr {$y0 + 0.1}]] [snap [expr {$xa + 0.5}]] [snap [expr {$y0 + 0.5}]]
        label $rail c metal1
        lappend labelled $rail
    }
}

# ports without a trunk: a label on their track
foreach net $ports {
    if {$net in $labelled} continue
    dict for {band nets} $tracks {
        if {[dict exists $nets $net]} {
            lassign [dict get $nets $net] slot lo hi
            set y [tracky $band $net]
            box values [snap $lo] [snap [expr {$y - 0.1}]] [snap [expr {$lo + 0.2}]] [snap [expr {$y + 0.1}]]
            label $net c metal3
            lappend labelled $net
            break
        }
    }
    if {$net ni $labelled} {error "port $net not found"}
}
set i 1
foreach net $ports {
    port $net index $i
    incr i
}

select top cell
puts "abat_core bbox [box values]"
save abat_core
gds write abat_core.gds
quit -noprompt
