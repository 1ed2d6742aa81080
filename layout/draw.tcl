# drawing primitives shared by the block scripts, lengths in um on the 5 nm grid

# a block is drawn in build/layout/<block>/ and written to build/layout/<block>.gds

proc begin_block {name} {
    file mkdir build/layout/$name
    cd build/layout/$name
    file delete {*}[glob -nocomplain *.mag]
}

proc end_block {name} {
    load $name -silent
    save $name
    gds write ../$name.gds
    quit -noprompt
}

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

# a cell of one kit device, drawn by the kit's generator

proc device {name type params} {
    load $name -silent
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    save $name
}

# single-finger transistor cells from a list of name, kit device, width and length, with their
# sizes kept for placement

proc fingers {list} {
    global width length pmos
    foreach {name type w l} $list {
        device $name $type [list w $w l $l nf 1 viagl 100]
        set width($name) $w
        set length($name) $l
        set pmos($name) [string match *pfet* $type]
    }
}

# a net's track positions, collected per channel, and met2 from a point down or up to its track;
# each script gives track_y for its own channels

proc use {channel net x} {
    global span
    lappend span($channel,$net) $x
}

proc drop {channel net x y} {
    set ytrack [track_y $channel $net]
    rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ytrack
    via via2 $x $ytrack
    use $channel $net $x
}

# body tie of a finger, met1 from y to its well's supply track

proc body_tap {channel cell x l y} {
    global pmos
    set body [expr {$pmos($cell) ? "vdd" : "vss"}]
    set xbody [expr {$x - $l / 2.0 - 0.715}]
    set ybody [track_y $channel $body]
    rect m1 [expr {$xbody - 0.115}] $y [expr {$xbody + 0.115}] $ybody
    via1 $xbody $ybody
    via via2 $xbody $ybody
    use $channel $body $xbody
}

# met4 rail tied down to its net's met3 track every step from x0 to x1, where no via of the track
# lies within 1 um

proc tie_rail {channel net y x0 x1 step} {
    global span
    for {set x $x0} {$x < $x1} {set x [expr {$x + $step}]} {
        set clear 1
        foreach other $span($channel,$net) {
            if {abs($other - $x) < 1.0} {set clear 0}
        }
        if {$clear} {
            via via3 $x $y
            use $channel $net $x
        }
    }
}

# a port label on met3 at x y

proc port_label {net x y index} {
    at [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $net c m3
    port make $index
}
