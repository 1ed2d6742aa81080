source [file join [file dirname [file normalize [info script]]] draw.tcl]
begin_block pocband_comp

# single-finger device cells

set fingers {
    comp_nfet_042 sky130_fd_pr__nfet_01v8 0.42 0.15
    comp_nfet_05 sky130_fd_pr__nfet_01v8 0.5 0.15
    comp_nfet_2 sky130_fd_pr__nfet_01v8 2 0.15
    comp_nfet_2_03 sky130_fd_pr__nfet_01v8 2 0.3
    comp_nfet_1_1 sky130_fd_pr__nfet_01v8 1 1
    comp_nfet_4_1 sky130_fd_pr__nfet_01v8 4 1
    comp_nfet_lvt_1 sky130_fd_pr__nfet_01v8_lvt 1 0.15
    comp_nfet_lvt_2 sky130_fd_pr__nfet_01v8_lvt 2 0.5
    comp_pfet_084 sky130_fd_pr__pfet_01v8 0.84 0.15
    comp_pfet_1 sky130_fd_pr__pfet_01v8 1 0.15
    comp_pfet_126 sky130_fd_pr__pfet_01v8 1.26 0.15
    comp_pfet_2 sky130_fd_pr__pfet_01v8 2 0.15
    comp_pfet_lvt_084 sky130_fd_pr__pfet_01v8_lvt 0.84 0.35
    comp_pfet_lvt_2 sky130_fd_pr__pfet_01v8_lvt 2 0.35
}
fingers $fingers

# passives
# each resistor is six equal bars joined in series on met1
device comp_res_load sky130_fd_pr__res_high_po_0p35 {l 37.5 nx 6 viagl 100 viagr 100}
device comp_res_reference sky130_fd_pr__res_high_po_0p35 {l 30 nx 6 viagl 100 viagr 100}
set length(comp_res_load) 37.5
set length(comp_res_reference) 30
device comp_cap sky130_fd_pr__cap_mim_m3_1 {w 7 l 7}

load pocband_comp -silent

# floorplan
# the block is mirrored about y = 0 with inp, refn and pa in the north half and refp, inn and pb
# in the south half, so that every matched net has a mirror image and the trip point stays centred
# each half is a band of devices along the axis with a channel of met3 tracks outside it

set bandtop 8.5
set trackbase 9.5
set sign(n) 1
set sign(s) -1

set mirror {inp refp refp inp inn refn refn inn plinp plrefp plrefp plinp plinn plrefn plrefn plinn
    ginp grefp grefp ginp ginn grefn grefn ginn pa pb pb pa da db db da oa ob ob oa sa sb sb sa}

proc mirrored {net} {
    global mirror
    if {[dict exists $mirror $net]} {return [dict get $mirror $net]}
    return $net
}

# tracks from the band outwards, the matched nets nearest to it
# nets of the east end share slots with nets that stop short of it. vcm runs between the static
# clr and vss, because beside p1 it took 10 fF of the phase edges and moved the output common modes
set tracks(n) {
    ginp grefn grefp ginn pa pb ta tb oa ob db lt pc sb nb p2b
    {plinp rbs} plrefn inp refn p1 p2 p1b clr vcm vss {} vdd
}
set tracks(s) {}
foreach slot $tracks(n) {
    set names {}
    foreach net $slot {lappend names [mirrored $net]}
    lappend tracks(s) $names
}
foreach {shared net} {grefp sb ginn en ginp out grefn q plrefp qb plinn q1 refp q2 inn qb1 vcm qn p1 o1} {
    set i [lsearch -exact -index 0 $tracks(s) $shared]
    lset tracks(s) $i [linsert [lindex $tracks(s) $i] end $net]
}

proc track_y {half net} {
    global tracks sign trackbase
    set i 0
    foreach slot $tracks($half) {
        if {$net in $slot} {return [expr {$sign($half) * ($trackbase + 0.8 * $i)}]}
        incr i
    }
    error "no $half track for $net"
}

# transistor finger against the channel, drain and source on met2, the gate from the near pad to
# a lane east of the finger, and the body from the left side of the guard ring

proc finger {half cell x left gate right} {
    global sign width length pmos bandtop
    set s $sign($half)
    set w $width($cell)
    set l $length($cell)
    set edge [expr {$w / 2.0 + ($pmos($cell) ? 1.095 : 0.995)}]
    set yc [expr {$s * ($bandtop - 0.3 - $edge)}]
    place $cell $x $yc

    set dx [expr {$l / 2.0 + 0.145}]
    foreach net [list $left $right] xstripe [list [expr {$x - $dx}] [expr {$x + $dx}]] {
        via1 $xstripe $yc
        drop $half $net $xstripe $yc
    }

    # the unused gate pad is widened to the met1 minimum area
    set gap [expr {$w / 2.0 + ($pmos($cell) ? 0.32 : 0.275)}]
    rect m1 [expr {$x - 0.145}] [expr {$yc - $s * ($gap - 0.115)}] [expr {$x + 0.145}] [expr {$yc - $s * ($gap + 0.265)}]
    set ypad [expr {$yc + $s * $gap}]
    set xdrop [expr {$x + $l / 2.0 + 1.225}]
    rect m1 [expr {$x - 0.145}] [expr {$ypad - 0.115}] [expr {$xdrop + 0.13}] [expr {$ypad + 0.115}]
    via1 $xdrop $ypad
    drop $half $gate $xdrop $ypad

    body_tap $half $cell $x $l $yc
    return [expr {$s * ($bandtop - 0.3 - 2 * $edge)}]
}

# six-bar resistor along the band with both ends at its west end, the inner bar first

proc resistor {half cell x inner outer} {
    global sign length bandtop
    set s $sign($half)
    set yc [expr {$s * ($bandtop - 0.3 - 3.08)}]
    at $x $yc $x $yc
    getcell $cell 90 child 0 0
    set bars {-2.075 -1.245 -0.415 0.415 1.245 2.075}
    set end [expr {$length($cell) / 2.0 + 0.9975}]
    for {set k 0} {$k < 5} {incr k} {
        set xend [expr {$k % 2 == 0 ? $x + $end : $x - $end}]
        set y1 [expr {$yc + $s * ([lindex $bars $k] - 0.125)}]
        set y2 [expr {$yc + $s * ([lindex $bars $k+1] + 0.125)}]
        rect m1 [expr {$xend - 0.4}] $y1 [expr {$xend + 0.4}] $y2
    }
    foreach net [list $inner $outer] k {0 5} dx {-0.6 0.6} {
        set xpad [expr {$x - $end + $dx}]
        set ypad [expr {$yc + $s * [lindex $bars $k]}]
        via1 $xpad $ypad
        drop $half $net $xpad $ypad
    }
    set yring [expr {$yc + $s * 2.815}]
    via1 $x $yring
    drop $half vss $x $yring
}

# coupling capacitor with both plate stubs on met4 to the channel

proc capacitor {half x top bottom} {
    global sign bandtop stub
    set s $sign($half)
    set yc [expr {$s * ($bandtop - 0.4 - 3.7)}]
    place comp_cap $x $yc
    foreach net [list $top $bottom] xstub [list [expr {$x - 0.73}] [expr {$x + 4.17}]] {
        set ytrack [track_y $half $net]
        rect m4 [expr {$xstub - 0.24}] [expr {$yc + $s * 3.0}] [expr {$xstub + 0.24}] [expr {$ytrack + $s * 0.2}]
        via via3 $xstub $ytrack
        use $half $net $xstub
        set stub($half,$net) [expr {abs($ytrack - $yc) - 3.0}]
    }
}

# met4 link between the north and south tracks of one net

proc link {net x} {
    set ynorth [track_y n $net]
    set ysouth [track_y s $net]
    rect m4 [expr {$x - 0.2}] [expr {$ysouth - 0.2}] [expr {$x + 0.2}] [expr {$ynorth + 0.2}]
    via via3 $x $ynorth
    via via3 $x $ysouth
    use n $net $x
    use s $net $x
}

# links at 1 um pitch from x

proc links {x nets} {
    foreach net $nets {
        link $net $x
        set x [expr {$x + 1.0}]
    }
    return $x
}

# one row of items from west to east
# fet CELL LEFT GATE RIGHT, cap TOP BOTTOM, res CELL INNER OUTER, gap UM, mark NAME

proc row {half x items} {
    global length pmos mark sign bandtop
    set s $sign($half)
    set well {}
    lappend items {gap 0}
    foreach item $items {
        set args [lassign $item kind]
        if {[llength $well] > 0 && ($kind ne "fet" || !$pmos([lindex $args 0]))} {
            lassign $well x1 x2 yfar
            rect nwell $x1 [expr {$s * ($bandtop - 0.3)}] $x2 $yfar
            set well {}
        }
        switch $kind {
            fet {
                set cell [lindex $args 0]
                set l $length($cell)
                set x [expr {$x + $l / 2.0 + 1.0}]
                set yfar [finger $half $cell $x {*}[lrange $args 1 end]]
                if {$pmos($cell)} {
                    if {[llength $well] == 0} {
                        set well [list [expr {$x - $l / 2.0 - 0.98}] 0 $yfar]
                    }
                    lset well 1 [expr {$x + $l / 2.0 + 0.98}]
                    if {$s * $yfar < $s * [lindex $well 2]} {lset well 2 $yfar}
                }
                set x [expr {$x + $l / 2.0 + 1.45}]
            }
            cap {
                set x [expr {$x + 4.93}]
                capacitor $half $x {*}$args
                set x [expr {$x + 4.93}]
            }
            res {
                set cell [lindex $args 0]
                set reach [expr {$length($cell) / 2.0 + 2.91}]
                set x [expr {$x + $reach + 0.3}]
                resistor $half $cell $x {*}[lrange $args 1 end]
                set x [expr {$x + $reach + 0.3}]
            }
            gap {
                set x [expr {$x + [lindex $args 0]}]
            }
            mark {
                set mark($half,[lindex $args 0]) $x
            }
            default {error "unknown item $kind"}
        }
    }
    return $x
}

# mirrored part of the block, written for the north half

set inverter(n) {{fet comp_nfet_042 p1b p1 vss} {gap 0.8} {fet comp_pfet_084 p1b p1 vdd}}
set inverter(s) {{fet comp_nfet_042 p2b p2 vss} {gap 0.8} {fet comp_pfet_084 p2b p2 vdd}}

set switches {
    {fet comp_nfet_lvt_1 inp p1 plinp} {fet comp_nfet_lvt_1 refn p1 plrefn}
    {fet comp_nfet_lvt_1 vcm p2 plinp} {fet comp_nfet_lvt_1 vcm p2 plrefn} {gap 0.8}
    {fet comp_pfet_lvt_2 inp p1b plinp} {fet comp_pfet_lvt_2 refn p1b plrefn}
    {fet comp_pfet_lvt_2 vcm p2b plinp} {fet comp_pfet_lvt_2 vcm p2b plrefn}
}

# preamplifier, xminp and xmrefp on tail ta, xmrefn and xminn on tail tb, each device one finger
# in this row and one in the other, the tails and the nb diode split the same way
set preamplifier {
    {fet comp_nfet_1_1 nb nb vss} {fet comp_nfet_1_1 ta nb vss}
    {fet comp_nfet_lvt_2 vss vss vss} {fet comp_nfet_lvt_2 pa ginp ta} {fet comp_nfet_lvt_2 pb grefp ta}
    {fet comp_nfet_lvt_2 pa grefn tb} {fet comp_nfet_lvt_2 pb ginn tb} {fet comp_nfet_lvt_2 vss vss vss}
    {fet comp_nfet_1_1 tb nb vss} {fet comp_nfet_1_1 nb nb vss}
}

set latch {
    {fet comp_nfet_2 lt pc vss} {fet comp_nfet_4_1 db pa lt} {fet comp_nfet_4_1 db pa lt}
    {fet comp_nfet_2_03 ob oa db} {fet comp_nfet_042 sb ob vss} {gap 0.8}
    {fet comp_pfet_084 db pc vdd} {fet comp_pfet_084 ob pc vdd} {fet comp_pfet_1 ob oa vdd}
    {fet comp_pfet_084 sb ob vdd}
}

set west 0.0
set xports [expr {$west + 1.0}]
set xlinks [expr {$xports + 8.0}]

foreach half {n s} {
    set items $inverter($half)
    lappend items {gap 1.0} {*}$switches
    lappend items {gap 0.5} {cap plinp ginp} {gap 0.34} {cap plrefn grefn}
    lappend items {gap 1.0} {fet comp_pfet_lvt_084 ginp p2b pa} {fet comp_pfet_lvt_084 grefn p2b pa}
    lappend items {gap 0.5} {mark gates} {gap 10.0} {gap 0.5} {*}$preamplifier
    lappend items {gap 0.5} {mark latch} {gap 9.0} {gap 0.5} {*}$latch
    lappend items {gap 0.5} {res comp_res_load vdd pa}
    if {$half eq "s"} {
        set mapped {}
        foreach item $items {
            set names {}
            foreach word $item {lappend names [mirrored $word]}
            lappend mapped $names
        }
        set items $mapped
    }
    set rowend($half) [row $half [expr {$xlinks + 7.0}] $items]
}

# each matched pair crosses the axis side by side between grounded links
links [expr {$mark(n,gates) + 0.5}] {vss ginp grefp vss grefn ginn vss pa pb vss}
links [expr {$mark(n,latch) + 0.5}] {vss oa ob vss lt pc ta tb nb}
links $xlinks {vss vcm p1 p1b p2 p2b}

# east end, the reference north, the sr latch and the output stage south

set x [expr {max($rowend(n), $rowend(s)) + 0.5}]
set x [links $x {sb clr vss}]
set x [expr {$x + 0.5}]

row n $x {
    {fet comp_pfet_2 rbs clr vdd} {gap 0.8} {res comp_res_reference rbs nb}
    {fet comp_nfet_042 nb clr vss} {mark end}
}
row s $x {
    {fet comp_nfet_042 clr en vss} {gap 0.8} {fet comp_pfet_084 clr en vdd} {gap 0.8}
    {fet comp_nfet_042 q sb vss} {fet comp_nfet_042 q clr vss} {fet comp_nfet_042 q qb vss}
    {fet comp_nfet_042 qb sa vss} {fet comp_nfet_042 qb q vss} {gap 0.8}
    {fet comp_pfet_126 q1 sb vdd} {fet comp_pfet_126 q2 clr q1} {fet comp_pfet_126 q qb q2}
    {fet comp_pfet_084 qb1 sa vdd} {fet comp_pfet_084 qb q qb1} {gap 0.8}
    {fet comp_nfet_042 qn q vss} {gap 0.8} {fet comp_pfet_084 qn q vdd} {gap 0.8}
    {mark pc} {gap 1.5} {fet comp_nfet_05 out qn vss} {fet comp_nfet_05 out clr vss} {gap 0.8}
    {fet comp_pfet_2 o1 qn vdd} {fet comp_pfet_2 out clr o1} {gap 0.8}
    {mark en} {gap 1.5} {mark out} {gap 1.5} {mark end}
}
set east [expr {max($mark(n,end), $mark(s,end)) + 1.0}]

# ports
# the inputs and vcm on the west edge through met4 columns, the others on the south edge

set index 3
set y 1.5
set x $xports
foreach {net half} {inp n inn s refp s refn n vcm n} {
    set ytrack [track_y $half $net]
    rect m3 $west [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via3 $x $y
    rect m4 [expr {$x - 0.2}] [expr {$y - $sign($half) * 0.2}] [expr {$x + 0.2}] [expr {$ytrack + $sign($half) * 0.2}]
    via via3 $x $ytrack
    use $half $net $x
    set stub($half,$net) [expr {$x - $west + abs($ytrack - $y)}]
    port_label $net [expr {$west + 0.2}] $y $index
    incr index
    set y [expr {$y - 1.0}]
    set x [expr {$x + 1.0}]
}

set ysouth [expr {-($trackbase + 0.8 * ([llength $tracks(s)] - 1)) - 2.6}]
foreach {net x} [list p1 [expr {$x + 0.5}] p2 [expr {$x + 2.0}] pc $mark(s,pc) en $mark(s,en) out $mark(s,out)] {
    if {$net in {pc en out}} {set x [expr {$x + 0.75}]}
    drop s $net $x [expr {$ysouth + 0.5}]
    via via2 $x [expr {$ysouth + 0.5}]
    rect m3 [expr {$x - 0.3}] $ysouth [expr {$x + 0.3}] [expr {$ysouth + 1.0}]
    port_label $net $x [expr {$ysouth + 0.5}] $index
    incr index
}

# supply rails, met4 over the outer tracks of each channel, tied down every 5 um
# the vdd rails meet east of the vss rails, which they would otherwise cross
foreach half {n s} {
    set s $sign($half)
    set yvss [track_y $half vss]
    set yvdd [track_y $half vdd]
    rect m4 $west [expr {$yvss - $s * 0.3}] $east [expr {$yvss + $s * 0.9}]
    rect m4 $west [expr {$yvdd - $s * 0.3}] [expr {$east + 1.5}] [expr {$yvdd + $s * 1.5}]
    tie_rail $half vss $yvss [expr {$west + 0.5}] [expr {$east - 0.4}] 5.0
    tie_rail $half vdd $yvdd [expr {$west + 0.5}] [expr {$east - 0.4}] 5.0
    foreach net {vss vdd} {
        use $half $net [expr {$west + 0.3}]
        use $half $net [expr {$east - 0.3}]
    }
}
rect m4 [expr {$east + 0.5}] [track_y s vdd] [expr {$east + 1.5}] [track_y n vdd]
set east [expr {$east + 1.5}]

at [expr {$west + 0.5}] [expr {[track_y n vdd] + 0.4}] [expr {$west + 2.5}] [expr {[track_y n vdd] + 1.2}]
label vdd c m4
port make 1
at [expr {$west + 0.5}] [expr {[track_y n vss] + 0.1}] [expr {$west + 2.5}] [expr {[track_y n vss] + 0.5}]
label vss c m4
port make 2

# tracks, a net and its mirror image drawn to the union of both spans
foreach key [array names span] {
    lassign [split $key ,] half net
    set other [expr {$half eq "n" ? "s" : "n"}]
    set xs $span($key)
    set image $other,[mirrored $net]
    if {[info exists span($image)]} {lappend xs {*}$span($image)}
    set xs [lsort -real $xs]
    set extent($key) [list [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]]
}

# the input and plate wires are drawn to equal length, the short ones running on past their
# last contact
foreach group {{n,inp s,inn s,refp n,refn} {n,plinp n,plrefn s,plrefp s,plinn}} {
    set longest 0
    foreach key $group {
        lassign $extent($key) x1 x2
        set longest [expr {max($longest, $x2 - $x1 + $stub($key))}]
    }
    foreach key $group {
        lassign $extent($key) x1 x2
        set extent($key) [list $x1 [expr {$x1 + $longest - $stub($key)}]]
    }
}

foreach key [array names extent] {
    lassign [split $key ,] half net
    lassign $extent($key) x1 x2
    set y [track_y $half $net]
    foreach other [array names extent $half,*] {
        if {$other eq $key || [track_y $half [lindex [split $other ,] 1]] != $y} continue
        lassign $extent($other) o1 o2
        if {$o1 < $x2 + 0.3 && $o2 > $x1 - 0.3} {error "tracks $key and $other overlap"}
    }
    rect m3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

end_block pocband_comp
