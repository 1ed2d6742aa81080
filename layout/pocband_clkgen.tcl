source [file join [file dirname [file normalize [info script]]] draw.tcl]
begin_block pocband_clkgen

# single-finger device cells

set fingers {
    clkgen_nfet_042 sky130_fd_pr__nfet_01v8 0.42 0.15
    clkgen_nfet_084 sky130_fd_pr__nfet_01v8 0.84 0.15
    clkgen_nfet_1 sky130_fd_pr__nfet_01v8 1 0.15
    clkgen_nfet_126 sky130_fd_pr__nfet_01v8 1.26 0.15
    clkgen_nfet_15 sky130_fd_pr__nfet_01v8 1.5 0.15
    clkgen_nfet_25 sky130_fd_pr__nfet_01v8 2.5 0.15
    clkgen_nfet_4 sky130_fd_pr__nfet_01v8 4 0.15
    clkgen_nfet_gate sky130_fd_pr__nfet_01v8 3 2
    clkgen_nfet_lvt_1 sky130_fd_pr__nfet_01v8_lvt 1 0.15
    clkgen_pfet_084 sky130_fd_pr__pfet_01v8 0.84 0.15
    clkgen_pfet_168 sky130_fd_pr__pfet_01v8 1.68 0.15
    clkgen_pfet_2 sky130_fd_pr__pfet_01v8 2 0.15
    clkgen_pfet_25 sky130_fd_pr__pfet_01v8 2.5 0.15
    clkgen_pfet_3 sky130_fd_pr__pfet_01v8 3 0.15
    clkgen_pfet_4 sky130_fd_pr__pfet_01v8 4 0.15
    clkgen_pfet_lvt_3 sky130_fd_pr__pfet_01v8_lvt 3 0.35
}
fingers $fingers

# passives
# the strobe resistor is five 24 um segments joined in series, because Magic extracts no resistor
# from the 0p35 generator's snake
set lead_length 25
device clkgen_res_lead sky130_fd_pr__res_high_po_0p35 [list l $lead_length viagl 100 viagr 100]
set delay_length 9
device clkgen_res_delay sky130_fd_pr__res_high_po_0p35 [list l $delay_length viagl 100 viagr 100]
device clkgen_res_strobe sky130_fd_pr__res_high_po_0p35 {l 24 nx 5 viagl 100 viagr 100}
device clkgen_cap_delay sky130_fd_pr__cap_mim_m3_1 {w 7 l 7}
device clkgen_cap_strobe sky130_fd_pr__cap_mim_m3_1 {w 13 l 13}

load pocband_clkgen -silent

# zones
# each zone is an nfet row and a pfet row facing one channel of met3 tracks, with a rail at each
# side of the channel; the p1 zone (t) and the p2 zone (b) are mirrored about y = 0 and the strobe
# zone (r) sits north of them
# a track slot holds nets whose spans do not overlap, and the channels are kept low because every
# net crosses its channel twice

set sign(t) 1
set sign(b) -1
set sign(r) 1
set edge(t) 10.7
set edge(b) 10.7
set slots(t) {vss {a@ m@y m@k} {f#a f# CK e@b m@r m@z p@} {p# f#r a@s IN p@e} p@b vdd}
set slots(b) $slots(t)
set slots(r) {vss {sna cmp_en} {sdr snb} {sda sd pc} p1 pcb vdd}
set names(t) {@ 1 # 2 CK ckb IN clk}
set names(b) {@ 2 # 1 CK ck IN ckb}
foreach zone {t b} {
    set slots($zone) [string map $names($zone) $slots($zone)]
}

set xwest -10.0
set xeast 58.4

proc slot {zone net} {
    global slots
    for {set i 0} {$i < [llength $slots($zone)]} {incr i} {
        if {[lsearch -exact [lindex $slots($zone) $i] $net] >= 0} {return $i}
    }
    error "no track for $net in zone $zone"
}

proc track_y {zone net} {
    global sign edge
    return [expr {$sign($zone) * ($edge($zone) + 1.0 + 0.8 * [slot $zone $net])}]
}

proc pfet_edge {zone} {
    global edge slots
    return [expr {$edge($zone) + 2.0 + 0.8 * ([llength $slots($zone)] - 1)}]
}

# met3 over a pfet row, for nets that run the length of the block
proc outer_y {zone index} {
    global sign
    return [expr {$sign($zone) * ([pfet_edge $zone] + 1.5 + $index)}]
}

# transistor finger with drain, source and gate on the channel side, the gate strapped on met1
# from its pad across the channel to its own via beside the stripes, and the body from the left
# side of the guard ring

proc finger {zone cell x xgate left gate right} {
    global sign edge width length pmos
    set s $sign($zone)
    set w $width($cell)
    set l $length($cell)
    if {$pmos($cell)} {
        set centre [expr {[pfet_edge $zone] + $w / 2.0 + 1.095}]
        set dir [expr {-$s}]
        set gap [expr {$w / 2.0 + 0.32}]
    } else {
        set centre [expr {$edge($zone) - $w / 2.0 - 0.995}]
        set dir $s
        set gap [expr {$w / 2.0 + 0.275}]
    }
    set yc [expr {$s * $centre}]
    place $cell $x $yc

    set dx [expr {$l / 2.0 + 0.145}]
    foreach net [list $left $right] xstripe [list [expr {$x - $dx}] [expr {$x + $dx}]] {
        via1 $xstripe $yc
        drop $zone $net $xstripe $yc
    }

    # the unused gate pad is widened to the met1 minimum area
    rect m1 [expr {$x - 0.145}] [expr {$yc - $dir * ($gap - 0.115)}] [expr {$x + 0.145}] [expr {$yc - $dir * ($gap + 0.265)}]

    # the strap runs beside the right stripe, away from the left one, which carries the output of
    # every inverter, to keep the gate to drain coupling low
    set ytrack [track_y $zone $gate]
    set xstrap [expr {$xgate - 0.26}]
    set ypad [expr {$yc + $dir * $gap}]
    rect m1 [expr {$x - 0.145}] [expr {$ypad - 0.115}] [expr {$xstrap + 0.145}] [expr {$ypad + 0.115}]
    rect m1 [expr {$xstrap - 0.145}] $ypad [expr {$xstrap + 0.145}] $ytrack
    rect m1 [expr {$xstrap - 0.145}] [expr {$ytrack - 0.115}] $xgate [expr {$ytrack + 0.115}]
    via1 $xgate $ytrack
    via via2 $xgate $ytrack
    use $zone $gate $xgate

    body_tap $zone $cell $x $l $yc
}

# columns of an nfet and a pfet finger on one gate net, each as cell, left stripe, gate, right
# stripe; beyond its gate via every column leaves one met2 lane free through both rows

proc columns {zone x0 list} {
    global length lane
    set x $x0
    set previous {}
    foreach {name nfet pfet} $list {
        set l 0
        foreach spec [list $nfet $pfet] {
            if {$spec ne "-"} {set l [expr {max($l, $length([lindex $spec 0]))}]}
        }
        if {$previous ne ""} {set x [expr {$x + $previous / 2.0 + $l / 2.0 + 2.45}]}
        set previous $l
        foreach spec [list $nfet $pfet] {
            if {$spec ne "-"} {finger $zone {*}[linsert $spec 1 $x [expr {$x + $l / 2.0 + 0.685}]]}
        }
        set lane($zone,$name) [expr {$x + $l / 2.0 + 1.225}]
    }
}

# p1 and p2 paths, each beginning with the non-overlap delay of the other phase next to the nor
# input it drives

set path {
    fa {clkgen_nfet_084 f#a p# vss} {clkgen_pfet_168 f#a p# vdd}
    fb {clkgen_nfet_084 f# f#r vss} {clkgen_pfet_168 f# f#r vdd}
    n2 {clkgen_nfet_042 a@ f# vss} {clkgen_pfet_168 a@ f# a@s}
    n1 {clkgen_nfet_042 a@ CK vss} {clkgen_pfet_168 a@s CK vdd}
    in {clkgen_nfet_084 CK IN vss} {clkgen_pfet_168 CK IN vdd}
    ea {clkgen_nfet_084 e@b a@ vss} {clkgen_pfet_168 e@b a@ vdd}
    ed1 {clkgen_nfet_1 p@e e@b vss} {clkgen_pfet_2 p@e e@b vdd}
    ed2 {clkgen_nfet_1 p@e e@b vss} {clkgen_pfet_2 p@e e@b vdd}
    mc {clkgen_nfet_gate vss m@r vss} -
    mb {clkgen_nfet_lvt_1 m@y m@r vss} {clkgen_pfet_lvt_3 m@y m@r vdd}
    mc1 {clkgen_nfet_25 m@z m@y vss} {clkgen_pfet_25 m@z m@y vdd}
    mc2 - {clkgen_pfet_25 m@z m@y vdd}
    md1 {clkgen_nfet_4 p@b m@z vss} {clkgen_pfet_4 p@b m@z vdd}
    md2 {clkgen_nfet_4 p@b m@z vss} {clkgen_pfet_4 p@b m@z vdd}
    md3 - {clkgen_pfet_4 p@b m@z vdd}
    mk {clkgen_nfet_1 m@k m@z vss} {clkgen_pfet_2 m@k m@z vdd}
    me1 {clkgen_nfet_15 p@ m@k vss} {clkgen_pfet_3 p@ m@k vdd}
    me2 {clkgen_nfet_15 p@ m@k vss} {clkgen_pfet_3 p@ m@k vdd}
}
foreach zone {t b} {
    columns $zone 0 [string map $names($zone) $path]
}

# horizontal resistor below an nfet row, pads joined to the channel through free lanes and the
# guard ring to vss

proc resistor {zone cell l x y first xfirst second xsecond xring} {
    global sign
    set s $sign($zone)
    at $x $y $x $y
    getcell $cell [expr {$s > 0 ? 270 : 90}] child 0 0
    set offset [expr {$l / 2.0 + 0.9975}]
    foreach net [list $first $second] pad [list [expr {$x - $offset}] [expr {$x + $offset}]] xlane [list $xfirst $xsecond] {
        if {abs($xlane - $pad) > 0.9} {error "lane $xlane misses the pad of $net at $pad"}
        via1 $xlane $y
        drop $zone $net $xlane $y
    }
    set yring [expr {$y + $s * 0.74}]
    via1 $xring $yring
    drop $zone vss $xring $yring
}

# via stack from met4 down to met2, with the met3 pad at its minimum area
proc stack {x y} {
    via via3 $x $y
    via via2 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# lead networks and non-overlap delays
# the lead resistor ends on the lane of the gate capacitor, the delay resistor on the lane of the
# inverter it drives, and the delay capacitor sits over the nfet row with its top plate stacked
# down onto that pad and its bottom plate strip on the vss rail; the capacitor plate keeps 1.2 um
# from other met3 (capm.2b)
foreach zone {t b} k {1 2} other {2 1} {
    set s $sign($zone)
    set ylead [expr {$s * 3.45}]
    set ydelay [expr {$s * 1.25}]
    set xlead [expr {$lane($zone,mc) - $lead_length / 2.0 - 0.9975}]
    resistor $zone clkgen_res_lead $lead_length $xlead $ylead a$k [expr {$xlead - $lead_length / 2.0 - 0.9975}] m${k}r $lane($zone,mc) $lane($zone,ed1)
    set xdelay [expr {$lane($zone,fb) - $delay_length / 2.0 - 0.9975}]
    resistor $zone clkgen_res_delay $delay_length $xdelay $ydelay f${other}a [expr {$xdelay - $delay_length / 2.0 - 0.9975}] f${other}r $lane($zone,fb) $lane($zone,fa)

    set xcap [expr {$lane($zone,fb) + 0.73}]
    set ycap [expr {$s * ($edge($zone) + 0.7 - 1.2 - 3.7)}]
    place clkgen_cap_delay $xcap $ycap
    rect m4 [expr {$lane($zone,fb) - 0.26}] [expr {$ycap - $s * 3.0}] [expr {$lane($zone,fb) + 0.26}] [expr {$ydelay - $s * 0.165}]
    stack $lane($zone,fb) $ydelay
    rect m4 [expr {$xcap + 3.93}] $ycap [expr {$xcap + 4.41}] [track_y $zone vss]
}

# ports on the east edge, top to bottom in the schematic's order
# the p2 tracks lie in the mirror order of the p1 tracks, so each phase jogs to its port by the
# same length as its mirror image: the p1 and p1b ports sit above the p2 and p2b ports, and the
# p2e port below the p1e port, by twice the distance of their track from the axis
set yp1 [track_y t p1]
set yp1b [track_y t p1b]
set yp1e [track_y t p1e]
set yp2 [expr {max(0.8, 2 * ($yp1b - $yp1) + 0.8)}]
set yports [list \
    clk [expr {$yp1 * 2 + $yp2 + 1.6}] \
    cmp_en [expr {$yp1 * 2 + $yp2 + 0.8}] \
    p1 [expr {$yp1 * 2 + $yp2}] \
    p1b [expr {$yp1b * 2}] \
    p2 $yp2 \
    p2b 0.0 \
    p1e -0.8 \
    p2e [expr {-$yp1e * 2 - 0.8}] \
    pc [expr {-$yp1e * 2 - 0.8 - 0.8}]]

# the strobe zone clears the top pfet row and the clk port
set edge(r) [expr {max([pfet_edge t] + 6.19 + 1.5 + 3.25, [lindex $yports 1] + 0.5 - 0.7)}]

# comparator strobe, a nand of p1, p1 delayed and cmp_en
columns r 33.25 {
    s1 {clkgen_nfet_042 sda p1 vss} {clkgen_pfet_084 sda p1 vdd}
    s2 {clkgen_nfet_042 sd sdr vss} {clkgen_pfet_084 sd sdr vdd}
    n1 {clkgen_nfet_126 pcb p1 sna} {clkgen_pfet_084 pcb p1 vdd}
    n2 {clkgen_nfet_126 sna sd snb} {clkgen_pfet_084 pcb sd vdd}
    n3 {clkgen_nfet_126 snb cmp_en vss} {clkgen_pfet_084 pcb cmp_en vdd}
    sd {clkgen_nfet_1 pc pcb vss} {clkgen_pfet_2 pc pcb vdd}
}

# one well for each pfet row
foreach zone {t b r} x1 {-1.3 -1.3 32.0} height {6.19 6.19 4.19} {
    set y1 [expr {$sign($zone) * [pfet_edge $zone]}]
    set y2 [expr {$sign($zone) * ([pfet_edge $zone] + $height)}]
    rect nwell $x1 $y1 47.55 $y2
}

# strobe delay, the resistor in the strobe channel west of the rows and the capacitor over the
# strobe pfet row, both plates stacked down into lanes beyond its north edge
set xres 16.0
set yres [track_y r sdr]
at $xres $yres $xres $yres
getcell clkgen_res_strobe 90 child 0 0
set segments {-1.66 -0.83 0 0.83 1.66}
foreach i {0 1 2 3} side {1 -1 1 -1} {
    set x1 [expr {$xres + $side * 12.6}]
    set x2 [expr {$xres + $side * 13.4}]
    rect m1 $x1 [expr {$yres + [lindex $segments $i] - 0.125}] $x2 [expr {$yres + [lindex $segments $i+1] + 0.125}]
}
foreach net {sda sdr} x [list [expr {$xres - 13.0}] [expr {$xres + 13.0}]] y [list [expr {$yres - 1.66}] [expr {$yres + 1.66}]] {
    via1 $x $y
    drop r $net $x $y
}
via1 $xres [expr {$yres - 2.4}]
drop r vss $xres [expr {$yres - 2.4}]

set xcap 40.0
set ycap [expr {[track_y r vdd] + 0.3 + 1.4 + 6.7}]
place clkgen_cap_strobe $xcap $ycap
set ystack [expr {$ycap + 6.7 + 1.5}]
foreach net {sdr vss} xplate [list [expr {$xcap - 0.73}] [expr {$xcap + 7.17}]] xlane [list $lane(r,n1) $lane(r,sd)] {
    rect m4 [expr {$xplate - 0.24}] [expr {$ycap + 6.0}] [expr {$xplate + 0.24}] $ystack
    rect m4 [expr {min($xplate - 0.24, $xlane - 0.2)}] [expr {$ystack - 0.165}] [expr {max($xplate + 0.24, $xlane + 0.2)}] [expr {$ystack + 0.165}]
    stack $xlane $ystack
    drop r $net $xlane $ystack
}

# long nets over the pfet rows
# each phase runs west over its own pfet row to the delay at the head of the other zone, and clk
# runs from its port to the buffer
foreach {net zone index xdrop xend} [list p1 t 0 $lane(t,me2) -1.5 p2 b 0 $lane(b,me2) -2.0 clk t 1 $lane(t,ea) 51.0] {
    set y [outer_y $zone $index]
    via via2 $xdrop [track_y $zone $net]
    use $zone $net $xdrop
    rect m2 [expr {$xdrop - 0.13}] [track_y $zone $net] [expr {$xdrop + 0.13}] $y
    via via2 $xdrop $y
    set outer($net) [list $y $xend]
    rect m3 [expr {min($xdrop, $xend) - 0.3}] [expr {$y - 0.2}] [expr {max($xdrop, $xend) + 0.3}] [expr {$y + 0.2}]
}

# crossings between zones
# each phase feeds the delay of the other zone, ckb feeds the p2 buffer, and p1 the strobe
foreach {net to} {p1 b p2 t} {
    lassign $outer($net) y x
    via via2 $x $y
    drop $to $net $x $y
}
foreach {net from to x} [list ckb t b $lane(t,in) p1 t r 49.8] {
    set y1 [track_y $from $net]
    via via2 $x $y1
    use $from $net $x
    drop $to $net $x $y1
}

# ports
set ports [list vdd {} [track_y r vdd] vss {} [track_y r vss]]
foreach {net y} $yports {
    set zone [expr {$net in {clk p1 p1b p1e} ? "t" : ($net in {cmp_en pc} ? "r" : "b")}]
    lappend ports $net $zone $y
}
set x 51.0
set index 1
foreach {net zone y} $ports {
    if {$net eq "clk"} {
        set ytrack [lindex $outer(clk) 0]
        via via2 $x $ytrack
        rect m2 [expr {$x - 0.13}] $ytrack [expr {$x + 0.13}] $y
        via via2 $x $y
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] $xeast [expr {$y + 0.2}]
        set x [expr {$x + 0.8}]
    } elseif {$zone ne ""} {
        set ytrack [track_y $zone $net]
        via via2 $x $ytrack
        use $zone $net $x
        rect m2 [expr {$x - 0.13}] $ytrack [expr {$x + 0.13}] $y
        via via2 $x $y
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] $xeast [expr {$y + 0.2}]
        set x [expr {$x + 0.8}]
    }
    port_label $net [expr {$xeast - 0.2}] $y $index
    incr index
}

# rails, met3 tracks under met4 along the whole block
foreach zone {t b r} {
    foreach net {vss vdd} {
        set y [track_y $zone $net]
        rect m3 $xwest [expr {$y - 0.3}] $xeast [expr {$y + 0.3}]
        rect m4 $xwest [expr {$y - 0.3}] $xeast [expr {$y + 0.3}]
        for {set x [expr {$xwest + 1.0}]} {$x < $xeast - 0.5} {set x [expr {$x + 3.0}]} {
            via via3 $x $y
        }
        at [expr {$xwest + 0.5}] [expr {$y - 0.1}] [expr {$xwest + 0.7}] [expr {$y + 0.1}]
        label $net c m4
        unset -nocomplain span($zone,$net)
    }
}

# the zones' rails are joined at the west end
foreach net {vss vdd} x {-9.6 -8.8} {
    set levels {}
    foreach zone {t b r} {
        set y [track_y $zone $net]
        via via2 $x $y
        lappend levels $y
    }
    set levels [lsort -real $levels]
    rect m2 [expr {$x - 0.13}] [lindex $levels 0] [expr {$x + 0.13}] [lindex $levels end]
}

# tracks, nets sharing a slot kept 0.3 um apart
foreach key [lsort [array names span]] {
    lassign [split $key ,] zone net
    set xs [lsort -real $span($key)]
    set x1 [expr {[lindex $xs 0] - 0.3}]
    set x2 [expr {[lindex $xs end] + 0.3}]
    set y [track_y $zone $net]
    foreach {other ends} [array get extent $zone,[slot $zone $net],*] {
        if {$x1 < [lindex $ends 1] + 0.3 && [lindex $ends 0] < $x2 + 0.3} {
            error "$net and [lindex $ends 2] overlap on their slot in zone $zone"
        }
    }
    set extent($zone,[slot $zone $net],$net) [list $x1 $x2 $net]
    rect m3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

end_block pocband_clkgen
