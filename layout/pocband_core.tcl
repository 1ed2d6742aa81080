file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag]

# helpers in um, snapped to the 5 nm grid

proc ongrid {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc at {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

proc via {kind x y} {
    set h [dict get {via2 0.14 via3 0.16} $kind]
    set x [ongrid $x]
    set y [ongrid $y]
    at [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    sky130::${kind}_draw
}

# via1 pads are stretched along the stripe, not across it, because a drain and a source
# stripe 0.44 um apart leave no room for the usual pad

proc via1 {x y} {
    set x [ongrid $x]
    set y [ongrid $y]
    at [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint via1
    box grow n 0.05um
    box grow s 0.05um
    paint m1
    paint m2
}

proc place {cell x y} {
    at $x $y $x $y
    getcell $cell child 0 0
}

proc device {name type params} {
    load $name -silent
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    save $name
}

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
foreach {name type w l} $fingers {
    device $name $type [list w $w l $l nf 1 viagl 100]
    set width($name) $w
    set length($name) $l
    set pmos($name) [string match *pfet* $type]
}

set pitch 10.33
set columnpitch 11.75
set capacitors {
    unit 8.725 8.725 1
    column10 8.725 8.725 10
    column7 8.725 8.725 7
    cin 13.56 13.56 1
    cs2 6.86 6.86 1
    trim 2.68 2.68 1
    bit0 2 3.86 1
    cross 2 2 1
    load 9.85 9.85 1
}
foreach {name w l n} $capacitors {
    device $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $l ny $n tconnect 1 bconnect 1]
    set capwidth($name) $w
    set caplength($name) $l
    set rows($name) $n
}

load pocband_core -silent

# met3 tracks, one a net in each block

proc use {block net x} {
    global span
    lappend span($block,$net) $x
}

proc track_y {block net} {
    global tracks sign base
    set i [lsearch -exact $tracks($block) $net]
    if {$i < 0} {error "no track for $net in $block"}
    return [expr {$sign($block) * ($base($block) + 0.8 * $i)}]
}

# capacitor with its top plate stub on the capm centre line and its bottom plate stub on the
# contact strip

proc capacitor {block cell x yedge top bottom} {
    global sign capwidth caplength rows pitch
    set s $sign($block)
    set n $rows($cell)
    set half [expr {$caplength($cell) / 2.0}]
    set yc [expr {$yedge - $s * ($half + 0.2 + ($n - 1) * $pitch / 2.0)}]
    place $cell $x $yc
    set yend [expr {$yc + $s * (($n - 1) * $pitch / 2.0)}]
    set xtop [expr {$x - 0.73}]
    set xbot [expr {$x + $capwidth($cell) / 2.0 + 0.67}]
    set ytop [track_y $block $top]
    set ybot [track_y $block $bottom]
    rect m4 [expr {$xtop - 0.26}] [expr {$yend + $s * ($half - 0.5)}] [expr {$xtop + 0.26}] [expr {$ytop + $s * 0.2}]
    rect m4 [expr {$xbot - 0.26}] [expr {$yend + $s * ($half - 0.5)}] [expr {$xbot + 0.26}] [expr {$ybot + $s * 0.2}]
    via via3 $xtop $ytop
    via via3 $xbot $ybot
    use $block $top $xtop
    use $block $bottom $xbot
}

# array column with a dummy unit at its channel end
# the bottom plate runs on through the dummy strip, so the dummy is shorted on that net, and the
# top plate hops over it on met5

proc column {block cell x top bottom} {
    global sign rows pitch
    set s $sign($block)
    set first [expr {10 - $rows($cell)}]
    place $cell $x [expr {$s * $pitch * (($first + 9) / 2.0 + 1)}]
    for {set j 0} {$j < $first} {incr j} {
        grounded $x [expr {$s * $pitch * ($j + 1)}]
    }

    set ylast [expr {$s * $pitch * 10}]
    set ydummy [expr {$s * $pitch * 11}]
    place unit $x $ydummy
    set xtop [expr {$x - 0.73}]
    set xbot [expr {$x + 5.035}]
    rect m4 [expr {$x + 3.2}] [expr {$ydummy - 1}] [expr {$x + 4.9}] [expr {$ydummy + 1}]
    rect m4 [expr {$xbot - 0.26}] $ylast [expr {$xbot + 0.26}] $ydummy

    set yhop [expr {$ydummy + $s * 5.4}]
    foreach y [list $ylast $yhop] {
        at [expr {$xtop - 0.59}] [expr {$y - 0.59}] [expr {$xtop + 0.59}] [expr {$y + 0.59}]
        paint via4
        rect m5 [expr {$xtop - 0.8}] [expr {$y - 0.8}] [expr {$xtop + 0.8}] [expr {$y + 0.8}]
    }
    rect m5 [expr {$xtop - 0.8}] $ylast [expr {$xtop + 0.8}] $yhop
    rect m4 [expr {$xtop - 0.8}] [expr {$yhop - 0.8}] [expr {$xtop + 0.8}] [expr {$yhop + 0.8}]

    set ytop [track_y $block $top]
    set ybot [track_y $block $bottom]
    rect m4 [expr {$xtop - 0.26}] $yhop [expr {$xtop + 0.26}] [expr {$ytop + $s * 0.2}]
    rect m4 [expr {$xbot - 0.26}] $ydummy [expr {$xbot + 0.26}] [expr {$ybot + $s * 0.2}]
    via via3 $xtop $ytop
    via via3 $xbot $ybot
    use $block $top $xtop
    use $block $bottom $xbot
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

    set body [expr {$pmos($cell) ? "vdd" : "vss"}]
    set xbody [expr {$x - $length($cell) / 2.0 - 0.715}]
    set ytrack [track_y $block $body]
    rect m1 [expr {$xbody - 0.115}] [expr {$yc - $s * $w / 2.0}] [expr {$xbody + 0.115}] $ytrack
    via1 $xbody $ytrack
    via via2 $xbody $ytrack
    use $block $body $xbody
}

# floorplan
# the integrating arrays sit side by side with the p side switches north and the n side switches
# south, the small capacitors west of them and the shared nets in a bundle at the west edge

set arraytop 118.195
set columns {-8 dummy -7 big -6 big -5 big -4 big -3 part -2 big -1 big 0 small 1 dummy
    2 big 3 big 4 big 5 big 6 big 7 big 8 dummy}
set gates {p1 p1b p2 p2b p1e p2e t0 t1 t2 t3 t0b t1b t2b t3b}

foreach block {n s} own {p n} other {n p} s {1 -1} {
    set sign($block) $s
    set sign(${block}g) $s
    set tracks($block) [list vss bp$own lp$own vcm g1$own g2$own s1r$own s3r$other s2r$own cinr$own vcmi \
        s1l$own s3l$other s2l$own cinl$own b0l$own b1l$own b2l$own b3l$own b0l$other lp$other in$own t0b t1b t2b t3b vdd]
    set tracks(${block}g) $gates
    set base($block) [expr {$arraytop + 2.0}]
    set ydevice($block) [expr {$base($block) + 0.8 * [llength $tracks($block)] + 1.2}]
    set base(${block}g) [expr {$ydevice($block) + 12 + 2 * 1.095 + 1.5}]

    # integrating arrays, each ratio pair sharing one centroid
    # a grounded met4 line between columns keeps the top plate of one column from coupling to the
    # contact strip of the next, which would add to the big capacitors only
    foreach x0 {0 208} big [list "g1$own bp$own" "g2$own lp$own"] small [list "s3r$other s3l$other" "s1r$own s1l$own"] {
        foreach {k kind} $columns {
            set x [expr {$x0 + $columnpitch * $k}]
            switch $kind {
                dummy {column $block column10 $x vss vss}
                big {column $block column10 $x {*}$big}
                part {column $block column7 $x {*}$big}
                small {column $block column10 $x {*}$small}
            }
        }
        for {set k -9} {$k <= 8} {incr k} {
            set xshield [expr {$x0 + $columnpitch * $k + 6.07}]
            set ytrack [track_y $block vss]
            rect m4 [expr {$xshield - 0.2}] 0 [expr {$xshield + 0.2}] $ytrack
            via via3 $xshield $ytrack
            use $block vss $xshield
        }
    }

    # input, damping and trim capacitors, the trim units in pairs about cin
    set x -101
    foreach {cell top bottom} [list load lp$own vss cs2 s2r$own s2l$own trim cinr$own b1l$own \
            trim cinr$own b3l$own trim cinr$own b2l$own trim cinr$own b3l$own cin cinr$own cinl$own \
            trim cinr$own b3l$own trim cinr$own b2l$own trim cinr$own b3l$own bit0 cinr$own b0l$own \
            cross cinr$own b0l$other] {
        set size [expr {$capwidth($cell) + 1.86}]
        capacitor $block $cell [expr {$x - $size / 2.0}] [expr {$s * ($arraytop - 0.2)}] $top $bottom
        set x [expr {$x - $size - 1.5}]
    }

    # switches, the trim inverters only once
    set row {}
    set x -190
    foreach k {0 1 2 3} {
        if {$block eq "n"} {
            lappend row nfet_042 t${k}b t$k vss pfet_084 t${k}b t$k vdd
        } else {
            set x [expr {$x + 2 * 3.6}]
        }
    }
    foreach k {0 1 2 3} {
        lappend row nfet_lvt_4 cinl$own t$k b${k}l$own pfet_lvt_12 cinl$own t${k}b b${k}l$own
        lappend row nfet_lvt_4 vcm t${k}b b${k}l$own pfet_lvt_12 vcm t$k b${k}l$own
    }
    foreach left [list in$own vcm] first {p1 p2} {
        set second [expr {$first eq "p1" ? "p1b" : "p2b"}]
        lappend row nfet_lvt_8 $left $first cinl$own nfet_lvt_8 $left $first cinl$own
        lappend row pfet_lvt_12 $left $second cinl$own pfet_lvt_12 $left $second cinl$own pfet_lvt_12 $left $second cinl$own pfet_lvt_12 $left $second cinl$own
    }
    lappend row nfet_lvt_2 cinr$own p1e vcmi nfet_lvt_2 cinr$own p2e g1$own
    lappend row nfet_lvt_4 bp$own p2 s2l$own pfet_lvt_12 bp$own p2b s2l$own nfet_lvt_4 vcm p1 s2l$own pfet_lvt_12 vcm p1b s2l$own
    lappend row nfet_lvt_1 s2r$own p1e vcmi nfet_lvt_1 s2r$own p2e g1$own
    foreach {cell drain gate source} $row {
        finger $block $cell $x $drain $gate $source
        set x [expr {$x + 3.6}]
    }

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
    foreach group [list $cs3 $cs1] x [list -16 183] {
        foreach {cell drain gate source} $group {
            finger $block $cell $x $drain $gate $source
            set x [expr {$x + 3.6}]
        }
    }
}

# dummy row between the two halves
foreach x0 {0 208} {
    foreach {k kind} $columns {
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
    at [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $net c m3
    port make $index
    incr index
}

save pocband_core
gds write pocband_core.gds
quit -noprompt
