source [file join [file dirname [file normalize [info script]]] draw.tcl]
begin_block pocband_core

# single-finger device cells

set fingers {
    nfet_lvt_8 sky130_fd_pr__nfet_01v8_lvt 8 0.15
    nfet_lvt_6 sky130_fd_pr__nfet_01v8_lvt 6 0.15
    nfet_lvt_4 sky130_fd_pr__nfet_01v8_lvt 4 0.15
    nfet_lvt_2 sky130_fd_pr__nfet_01v8_lvt 2 0.15
    nfet_lvt_1 sky130_fd_pr__nfet_01v8_lvt 1 0.15
    pfet_lvt_12 sky130_fd_pr__pfet_01v8_lvt 12 0.35
    nfet_042 sky130_fd_pr__nfet_01v8 0.42 0.15
    pfet_084 sky130_fd_pr__pfet_01v8 0.84 0.15
}
fingers $fingers

set pitch 10.33
set columnpitch 11.75
set capacitors {
    unit 8.725 8.725
    cin 13.56 13.56
    cs2 6.86 6.86
    trim 2.68 2.68
    bit0 2 3.86
    cross 2 2
    load 9.85 9.85
}
foreach {name w l} $capacitors {
    device $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]
    set capwidth($name) $w
    set caplength($name) $l
}

load pocband_core -silent

# met3 tracks, one a net in each block

proc track_y {block net} {
    global tracks sign base
    set i [lsearch -exact $tracks($block) $net]
    if {$i < 0} {error "no track for $net in $block"}
    return [expr {$sign($block) * ($base($block) + 0.8 * $i)}]
}

# capacitor centred on y, with its top plate stub on the capm centre line and its bottom plate
# stub on the contact strip

proc capacitor {block cell x y top bottom} {
    global sign capwidth caplength
    set s $sign($block)
    set half [expr {$caplength($cell) / 2.0}]
    place $cell $x $y
    set xtop [expr {$x - 0.73}]
    set xbot [expr {$x + $capwidth($cell) / 2.0 + 0.67}]
    set ytop [track_y $block $top]
    set ybot [track_y $block $bottom]
    rect m4 [expr {$xtop - 0.26}] [expr {$y + $s * ($half - 0.5)}] [expr {$xtop + 0.26}] [expr {$ytop + $s * 0.2}]
    rect m4 [expr {$xbot - 0.26}] [expr {$y + $s * ($half - 0.5)}] [expr {$xbot + 0.26}] [expr {$ybot + $s * 0.2}]
    via via3 $xtop $ytop
    via via3 $xbot $ybot
    use $block $top $xtop
    use $block $bottom $xbot
}

# array column, rows 1 to 11 from the middle row outwards, one letter a row
# the bottom plate strip runs from the lowest unit that is not grounded to the channel end, so a
# dummy there is shorted on the column's bottom plate net, and the top plate hops over the
# dummies on met5

proc column {block x letters big small} {
    global sign pitch
    set s $sign($block)
    set xtop [expr {$x - 0.73}]
    set xbot [expr {$x + 5.035}]

    set top vss
    set bottom vss
    set active {}
    set lowest 0
    for {set j 1} {$j <= 11} {incr j} {
        set y [expr {$s * $pitch * $j}]
        set letter [string index $letters [expr {$j - 1}]]
        if {$letter ne "G"} {place unit $x $y}
        if {$letter in {C S}} {
            if {[llength $active] > 0 && $letter ne $kind} {error "column at $x mixes C and S"}
            set kind $letter
            lappend active $j
        }
        switch $letter {
            C {lassign $big top bottom}
            S {lassign $small top bottom}
            D {rect m4 [expr {$x + 3.2}] [expr {$y - 1}] [expr {$x + 4.9}] [expr {$y + 1}]}
            G {grounded $x $y}
            default {error "unknown array letter $letter"}
        }
        if {$letter ne "G" && $lowest == 0} {set lowest $j}
    }
    if {[llength $active] > 0 && [lindex $active end] - [lindex $active 0] + 1 != [llength $active]} {
        error "column at $x is not contiguous"
    }

    set ydummy [expr {$s * $pitch * 11}]
    rect m4 [expr {$xbot - 0.26}] [expr {$s * $pitch * $lowest}] [expr {$xbot + 0.26}] $ydummy
    set ybot [track_y $block $bottom]
    rect m4 [expr {$xbot - 0.26}] $ydummy [expr {$xbot + 0.26}] [expr {$ybot + $s * 0.2}]
    via via3 $xbot $ybot
    use $block $bottom $xbot
    if {[llength $active] == 0} return

    set yfirst [expr {$s * $pitch * [lindex $active 0]}]
    set ylast [expr {$s * $pitch * [lindex $active end]}]
    rect m4 [expr {$xtop - 0.26}] $yfirst [expr {$xtop + 0.26}] $ylast

    set yhop [expr {$ydummy + $s * 5.4}]
    foreach y [list $ylast $yhop] {
        at [expr {$xtop - 0.59}] [expr {$y - 0.59}] [expr {$xtop + 0.59}] [expr {$y + 0.59}]
        paint via4
        rect m5 [expr {$xtop - 0.8}] [expr {$y - 0.8}] [expr {$xtop + 0.8}] [expr {$y + 0.8}]
    }
    rect m5 [expr {$xtop - 0.8}] $ylast [expr {$xtop + 0.8}] $yhop
    rect m4 [expr {$xtop - 0.8}] [expr {$yhop - 0.8}] [expr {$xtop + 0.8}] [expr {$yhop + 0.8}]

    set ytop [track_y $block $top]
    rect m4 [expr {$xtop - 0.26}] $yhop [expr {$xtop + 0.26}] [expr {$ytop + $s * 0.2}]
    via via3 $xtop $ytop
    use $block $top $xtop
}

# dummy unit tied to the grounded lines beside its column

proc grounded {x y} {
    global columnpitch
    place unit $x $y
    rect m4 [expr {$x + 4.9}] [expr {$y - 1}] [expr {$x + 6.27}] [expr {$y + 1}]
    rect m4 [expr {$x - $columnpitch + 5.87}] [expr {$y - 1}] [expr {$x - 4.7}] [expr {$y + 1}]
}

# transistor finger with drain and source on met2 towards the arrays, the gate on met1 away
# from them, and the body from the left side of its guard ring

proc finger {block cell x drain gate source} {
    global sign width length pmos ydevice
    set s $sign($block)
    set w $width($cell)
    set half [expr {$w / 2.0 + ($pmos($cell) ? 1.095 : 0.995)}]
    set yc [expr {$s * ($ydevice($block) + $half)}]
    place $cell $x $yc

    set dx [expr {$length($cell) / 2.0 + 0.145}]
    foreach net [list $drain $source] xstripe [list [expr {$x - $dx}] [expr {$x + $dx}]] {
        via1 $xstripe $yc
        set ytrack [track_y $block $net]
        rect m2 [expr {$xstripe - 0.13}] $yc [expr {$xstripe + 0.13}] $ytrack
        via via2 $xstripe $ytrack
        use $block $net $xstripe
    }

    # the unused gate pad is widened to the met1 minimum area
    set gap [expr {$w / 2.0 + ($pmos($cell) ? 0.32 : 0.275)}]
    set ypad [expr {$yc + $s * $gap}]
    rect m1 [expr {$x - 0.145}] [expr {$yc - $s * ($gap - 0.115)}] [expr {$x + 0.145}] [expr {$yc - $s * ($gap + 0.265)}]
    set ytrack [track_y ${block}g $gate]
    rect m1 [expr {$x - 0.145}] $ypad [expr {$x + 0.145}] $ytrack
    via1 $x $ytrack
    via via2 $x $ytrack
    use ${block}g $gate $x

    body_tap $block $cell $x $length($cell) [expr {$yc - $s * $w / 2.0}]
}

# floorplan
# the integrating arrays sit side by side with the p side switches north and the n side switches
# south, the small capacitors west of them and the shared nets in a bundle at the west edge

set arraytop 118.195
set gates {p1 p1b p2 p2b p1e p2e t0 t1 t2 t3 t0b t1b t2b t3b}

# array maps, north at the top, columns -8 to 8
# C integrating unit, S sampling unit, D dummy on the column's bottom plate net, G grounded dummy
# each half is the other turned by 180 degrees, and the short columns are placed so that in each
# half the C units share the x centroid of the S column and sit 0.28 um further from the middle row
set maps(c1) {
    DDDDDDDDDDDDDDDDD
    DCCCCCDCSDCCCCCCD
    DCCCCCCCSDCCCCCCD
    DCCCCCCCSDCCCCCCD
    DCCCCCCCSDCCCCCCD
    DCCCCCCCSDCCCCCCD
    DCCCCCCCSDCCCCCCD
    DCCCCCCCSDCCCCCCD
    DCCCCCCCSDCCCCCCD
    DCCCGCCCSDCCCCCCD
    DCCCGCCCSDCCCCCCD
    GGGGGGGGGGGGGGGGG
    DCCCCCCDSCCCGCCCD
    DCCCCCCDSCCCGCCCD
    DCCCCCCDSCCCCCCCD
    DCCCCCCDSCCCCCCCD
    DCCCCCCDSCCCCCCCD
    DCCCCCCDSCCCCCCCD
    DCCCCCCDSCCCCCCCD
    DCCCCCCDSCCCCCCCD
    DCCCCCCDSCCCCCCCD
    DCCCCCCDSCDCCCCCD
    DDDDDDDDDDDDDDDDD
}
set maps(c2) {
    DDDDDDDDDDDDDDDDD
    DCCCCCCDSCDCCCCCD
    DCCCCCCDSCCCCCCCD
    DCCCCCCDSCCCCCCCD
    DCCCCCCDSCCCCCCCD
    DCCCCCCDSCCCCCCCD
    DCCCCCCDSCCCCCCCD
    DCCCCCCDSCCCCCCCD
    DCCCCCCDSCCCCCCCD
    DCCCCCCDSCCCGCCCD
    DCCCCCCDSCCCGCCCD
    GGGGGGGGGGGGGGGGG
    DCCCGCCCSDCCCCCCD
    DCCCGCCCSDCCCCCCD
    DCCCCCCCSDCCCCCCD
    DCCCCCCCSDCCCCCCD
    DCCCCCCCSDCCCCCCD
    DCCCCCCCSDCCCCCCD
    DCCCCCCCSDCCCCCCD
    DCCCCCCCSDCCCCCCD
    DCCCCCCCSDCCCCCCD
    DCCCCCDCSDCCCCCCD
    DDDDDDDDDDDDDDDDD
}
foreach name {c1 c2} {
    set lines $maps($name)
    if {[llength $lines] != 23} {error "map $name has [llength $lines] rows"}
    for {set k -8} {$k <= 8} {incr k} {
        set north {}
        set south {}
        for {set j 1} {$j <= 11} {incr j} {
            append north [string index [lindex $lines [expr {11 - $j}]] [expr {$k + 8}]]
            append south [string index [lindex $lines [expr {11 + $j}]] [expr {$k + 8}]]
        }
        set letters($name,n,$k) $north
        set letters($name,s,$k) $south
        set letters($name,middle,$k) [string index [lindex $lines 11] [expr {$k + 8}]]
    }
}

foreach block {n s} own {p n} other {n p} s {1 -1} {
    set sign($block) $s
    set sign(${block}g) $s
    set tracks($block) [list vss bp$own lp$own vcm g1$own g2$own s1r$own s3r$other s2r$own cinr$own vcmi \
        s1l$own s3l$other s2l$own cinl$own b0l$own b1l$own b2l$own b3l$own b0l$other lp$other in$own t0b t1b t2b t3b vdd]
    set tracks(${block}g) $gates
    set base($block) [expr {$arraytop + 2.0}]
    set ydevice($block) [expr {$base($block) + 0.8 * [llength $tracks($block)] + 1.2}]
    set base(${block}g) [expr {$ydevice($block) + 12 + 2 * 1.095 + 1.5}]

    # integrating arrays
    # a grounded met4 line between columns keeps the top plate of one column from coupling to the
    # contact strip of the next, which would add to the big capacitors only
    foreach name {c1 c2} x0 {0 208} big [list "g1$own bp$own" "g2$own lp$own"] small [list "s3r$other s3l$other" "s1r$own s1l$own"] {
        for {set k -8} {$k <= 8} {incr k} {
            column $block [expr {$x0 + $columnpitch * $k}] $letters($name,$block,$k) $big $small
        }
        for {set k -9} {$k <= 8} {incr k} {
            set xshield [expr {$x0 + $columnpitch * $k + 6.07}]
            set ytrack [track_y $block vss]
            rect m4 [expr {$xshield - 0.2}] 0 [expr {$xshield + 0.2}] $ytrack
            via via3 $xshield $ytrack
            use $block vss $xshield
        }
    }

    # input, damping and trim capacitors, cs2 beside cin and the trim units about them
    # the south row mirrors the north row about the group centre, so that cin, cs2 and every trim
    # bit share one centroid over both halves
    # the capacitors hang from the array top edge, because centring the trim units on cin lengthens
    # their stubs and raises the largest trim step by about 0.4 fF
    set group [list trim cinr$own b1l$own trim cinr$own b3l$own trim cinr$own b2l$own trim cinr$own b3l$own \
        cin cinr$own cinl$own cs2 s2r$own s2l$own trim cinr$own b3l$own trim cinr$own b2l$own \
        trim cinr$own b3l$own bit0 cinr$own b0l$own cross cinr$own b0l$other]
    set x -101
    set centres {}
    foreach {cell top bottom} $group {
        set size [expr {$capwidth($cell) + 1.86}]
        lappend centres [expr {$x - $size / 2.0}]
        set x [expr {$x - $size - 1.5}]
    }
    set mirror [expr {-101 + $x + 1.5}]
    foreach {cell top bottom} $group centre $centres {
        if {$block eq "s"} {set centre [expr {$mirror - $centre}]}
        capacitor $block $cell $centre [expr {$s * ($arraytop - 0.4 - $caplength($cell) / 2.0)}] $top $bottom
    }
    set size [expr {$capwidth(load) + 1.86}]
    capacitor $block load [expr {$x - $size / 2.0}] [expr {$s * ($arraytop - 0.4 - $caplength(load) / 2.0)}] lp$own vss

    # the bandpass loads sit below the row, each placed so that its two stubs rise through gaps
    # between the trim units, which the mirrored south row has in other places
    set bandpass(n) {-162.9 -111.6}
    set bandpass(s) {-173.62 -122.32}
    foreach centre $bandpass($block) {
        capacitor $block load $centre [expr {$s * ($arraytop - 16 - $caplength(load) / 2.0)}] bp$own vss
    }

    # switch groups above the capacitors they serve, the virtual-ground pairs of cin and cs2 side
    # by side
    foreach k {0 1 2 3} {
        set trim($k) [list nfet_lvt_4 cinl$own t$k b${k}l$own pfet_lvt_12 cinl$own t${k}b b${k}l$own \
            nfet_lvt_4 vcm t${k}b b${k}l$own pfet_lvt_12 vcm t$k b${k}l$own]
    }
    foreach left [list in$own vcm] first {p1 p2} {
        set second [expr {$first eq "p1" ? "p1b" : "p2b"}]
        set cinleft($left) [list nfet_lvt_8 $left $first cinl$own nfet_lvt_8 $left $first cinl$own]
        lappend cinleft($left) pfet_lvt_12 $left $second cinl$own pfet_lvt_12 $left $second cinl$own pfet_lvt_12 $left $second cinl$own pfet_lvt_12 $left $second cinl$own
    }
    set cinright [list nfet_lvt_2 cinr$own p1e vcmi nfet_lvt_2 cinr$own p2e g1$own]
    set dampingleft [list nfet_lvt_4 bp$own p2 s2l$own pfet_lvt_12 bp$own p2b s2l$own \
        nfet_lvt_4 vcm p1 s2l$own pfet_lvt_12 vcm p1b s2l$own]
    set dampingright [list nfet_lvt_1 s2r$own p1e vcmi nfet_lvt_1 s2r$own p2e g1$own]

    # two trim inverters at the east end of each row
    if {$block eq "n"} {
        set row [concat $trim(0) $trim(3) $dampingleft $dampingright $cinright $cinleft(vcm) $cinleft(in$own) \
            $trim(2) $trim(1)]
        set inverters {0 1}
    } else {
        set row [concat $cinleft(in$own) $cinleft(vcm) $cinright $dampingright $dampingleft $trim(1) $trim(2) \
            $trim(0) $trim(3)]
        set inverters {2 3}
    }
    foreach k $inverters {
        lappend row nfet_042 t${k}b t$k vss pfet_084 t${k}b t$k vdd
    }
    set x -190
    foreach {cell drain gate source} $row {
        finger $block $cell $x $drain $gate $source
        set x [expr {$x + 3.6}]
    }

    # sampling switches over their column, the top plate pair last and just east of the bottom
    # plate stub, so that no top plate stripe crosses a left plate track
    set cs3 [list nfet_lvt_8 lp$other p1 s3l$other nfet_lvt_8 lp$other p1 s3l$other]
    lappend cs3 pfet_lvt_12 lp$other p1b s3l$other pfet_lvt_12 lp$other p1b s3l$other pfet_lvt_12 lp$other p1b s3l$other pfet_lvt_12 lp$other p1b s3l$other
    lappend cs3 nfet_lvt_8 vcm p2 s3l$other nfet_lvt_8 vcm p2 s3l$other
    lappend cs3 pfet_lvt_12 vcm p2b s3l$other pfet_lvt_12 vcm p2b s3l$other pfet_lvt_12 vcm p2b s3l$other pfet_lvt_12 vcm p2b s3l$other
    lappend cs3 nfet_lvt_6 s3r$other p1e vcmi nfet_lvt_6 s3r$other p2e g1$own
    set cs1 [list nfet_lvt_8 bp$own p2 s1l$own nfet_lvt_8 bp$own p2 s1l$own]
    lappend cs1 pfet_lvt_12 bp$own p2b s1l$own pfet_lvt_12 bp$own p2b s1l$own pfet_lvt_12 bp$own p2b s1l$own pfet_lvt_12 bp$own p2b s1l$own
    lappend cs1 nfet_lvt_8 vcm p1 s1l$own nfet_lvt_8 vcm p1 s1l$own
    lappend cs1 pfet_lvt_12 vcm p1b s1l$own pfet_lvt_12 vcm p1b s1l$own pfet_lvt_12 vcm p1b s1l$own pfet_lvt_12 vcm p1b s1l$own
    lappend cs1 nfet_lvt_6 s1r$own p2e vcmi nfet_lvt_6 s1r$own p1e g2$own
    foreach group [list $cs3 $cs1] x [list -37 171] {
        foreach {cell drain gate source} $group {
            finger $block $cell $x $drain $gate $source
            set x [expr {$x + 3.6}]
        }
    }
}

# dummy row between the two halves
foreach name {c1 c2} x0 {0 208} {
    for {set k -8} {$k <= 8} {incr k} {
        if {$letters($name,middle,$k) ne "G"} {error "the middle row must be grounded"}
        grounded [expr {$x0 + $columnpitch * $k}] 0
    }
}

# shared nets run north to south in the bundle
set bundle {vdd vss vcm vcmi p1 p1b p2 p2b p1e p2e t0 t1 t2 t3 t0b t1b t2b t3b lpp lpn b0lp b0ln}
set x -198
foreach net $bundle {
    set levels {}
    foreach block {n ng s sg} {
        if {[info exists span($block,$net)]} {
            use $block $net $x
            set y [track_y $block $net]
            via via3 $x $y
            lappend levels $y
        }
    }
    set levels [lsort -real $levels]
    rect m4 [expr {$x - 0.2}] [expr {[lindex $levels 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $levels end] + 0.2}]
    set x [expr {$x - 1.0}]
}

# tracks
foreach key [array names span] {
    lassign [split $key ,] block net
    set xs [lsort -real $span($key)]
    set y [track_y $block $net]
    rect m3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.2}]
}

# ports, on the west end of their track
set ports {vdd vss inp inn bpp bpn lpp lpn g1p g1n g2p g2n vcm vcmi p1 p1b p2 p2b p1e p2e t0 t1 t2 t3}
set index 1
foreach net $ports {
    foreach block {n ng s sg} {
        if {[info exists span($block,$net)]} break
    }
    set x [expr {[lindex [lsort -real $span($block,$net)] 0] - 0.2}]
    set y [track_y $block $net]
    port_label $net $x $y $index
    incr index
}

end_block pocband_core
