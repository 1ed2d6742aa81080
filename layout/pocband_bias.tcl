source [file join [file dirname [file normalize [info script]]] draw.tcl]
begin_block pocband_bias

# resistor lengths, the divider and chain may still change for power
set unit_length 6
set chain_length 90
set reference_length 69.5

# device cells

set transistors {
    bias_nfet_reference sky130_fd_pr__nfet_01v8_lvt 10 2
    bias_nfet_follower sky130_fd_pr__nfet_01v8_lvt 10 1
    bias_pfet_mirror sky130_fd_pr__pfet_01v8_lvt 8 1
    bias_nfet_mirror sky130_fd_pr__nfet_01v8 3 1
    bias_nfet_cascode sky130_fd_pr__nfet_01v8 1.5 1
    bias_nfet_sense sky130_fd_pr__nfet_01v8 1 1
    bias_nfet_kick sky130_fd_pr__nfet_01v8 1 0.5
    bias_nfet_diode sky130_fd_pr__nfet_01v8 0.9 0.7
    bias_pfet_pullup sky130_fd_pr__pfet_01v8 0.42 10
    bias_pfet_diode sky130_fd_pr__pfet_01v8 21.4 2
    bias_pfet_source sky130_fd_pr__pfet_01v8 10 1
    bias_pfet_cascode sky130_fd_pr__pfet_01v8_lvt 1.5 0.85
}
fingers $transistors

set resistors [list \
    bias_res_unit sky130_fd_pr__res_high_po_0p35 $unit_length 1.9 \
    bias_res_chain sky130_fd_pr__res_high_po_0p35 $chain_length 1.9 \
    bias_res_reference sky130_fd_pr__res_high_po_0p35 $reference_length 1.9]
foreach {name type l w} $resistors {
    device $name $type [list l $l]
    set length($name) $l
    set width($name) $w
}

foreach {name size} {bias_cap_decoupling 20 bias_cap_reference 30} {
    device $name sky130_fd_pr__cap_mim_m3_1 [list w $size l $size]
    set capsize($name) $size
    set capwidth($name) [expr {$size + 1.86}]
}

load pocband_bias -silent

# channels of met3 tracks, north above the device band and south below it
# the rail nets sit one empty track away from the others, under their met4 rails

set tracks(n) {vcms vcmi d2 d4 d6 d10 d14 vcm rt ra pg vbn su vbp vbpc vbnc vss {} vdd}
set tracks(s) {rt ra pg vbn su vbp vbpc vbnc vdd d1 d3 d5 d7 d9 d11 d13 d15 q1 q3 vcms vcmi vcm {} vss}

set band [expr {max(64.5, $chain_length + 3.1)}]
set bandbottom [expr {1.85 + 0.8 * [llength $tracks(s)]}]
set bandtop [expr {$bandbottom + $band}]
set middle [expr {($bandbottom + $bandtop) / 2.0}]

proc track_y {channel net} {
    global tracks bandtop bandbottom
    set i [lsearch -exact $tracks($channel) $net]
    if {$i < 0} {error "no $channel track for $net"}
    if {$channel eq "n"} {
        return [expr {$bandtop + 0.2 + 0.8 * $i}]
    }
    return [expr {$bandbottom - 0.2 - 0.8 * $i}]
}

# transistor with drain and source up to the north channel, gate down to the south channel
# and body up from the left side of its guard ring

proc transistor {cell x drain gate source body} {
    global width length pmos bandtop
    set w $width($cell)
    set half [expr {$w / 2.0 + ($pmos($cell) ? 1.095 : 0.995)}]
    set yc [expr {$bandtop - 0.3 - $half}]
    place $cell $x $yc

    set dx [expr {$length($cell) / 2.0 + 0.145}]
    foreach net [list $drain $source] xstripe [list [expr {$x - $dx}] [expr {$x + $dx}]] {
        via1 $xstripe $yc
        drop n $net $xstripe $yc
    }

    set gap [expr {$w / 2.0 + ($pmos($cell) ? 0.32 : 0.275)}]
    set ytrack [track_y s $gate]
    rect m1 [expr {$x - 0.145}] [expr {$yc - $gap}] [expr {$x + 0.145}] $ytrack
    via1 $x $ytrack
    via via2 $x $ytrack
    use s $gate $x

    # the unused gate pad of a short device is below the met1 minimum area
    if {$length($cell) < 0.5} {
        rect m1 [expr {$x - 0.145}] [expr {$yc + $gap - 0.115}] [expr {$x + 0.145}] [expr {$yc + $gap + 0.265}]
    }

    set xbody [expr {$x - $length($cell) / 2.0 - 0.715}]
    set ytrack [track_y n $body]
    rect m1 [expr {$xbody - 0.115}] [expr {$yc - $w / 2.0}] [expr {$xbody + 0.115}] $ytrack
    via1 $xbody $ytrack
    via via2 $xbody $ytrack
    use n $body $xbody
}

# poly resistor centred in the band, one end to each channel

proc resistor {cell x top bottom} {
    global length middle
    place $cell $x $middle
    set offset [expr {$length($cell) / 2.0 + 1.0}]
    foreach channel {n s} net [list $top $bottom] y [list [expr {$middle + $offset}] [expr {$middle - $offset}]] {
        via1 $x $y
        drop $channel $net $x $y
    }
}

# mim capacitor with both plate stubs on met4 to the channel beside it

proc capacitor {cell x y channel top bottom} {
    global capsize
    set s [expr {$channel eq "n" ? 1 : -1}]
    set half [expr {$capsize($cell) / 2.0}]
    place $cell $x $y
    set xtop [expr {$x - 0.73}]
    set xbottom [expr {$x + $half + 0.67}]
    foreach net [list $top $bottom] xstub [list $xtop $xbottom] {
        set ytrack [track_y $channel $net]
        rect m4 [expr {$xstub - 0.26}] [expr {$y + $s * ($half - 0.5)}] [expr {$xstub + 0.26}] [expr {$ytrack + $s * 0.2}]
        via via3 $xstub $ytrack
        use $channel $net $xstub
    }
}

# met4 link between the south and north tracks of one net

proc link {net x} {
    set ysouth [track_y s $net]
    set ynorth [track_y n $net]
    rect m4 [expr {$x - 0.2}] [expr {$ysouth - 0.2}] [expr {$x + 0.2}] [expr {$ynorth + 0.2}]
    via via3 $x $ysouth
    via via3 $x $ynorth
    use s $net $x
    use n $net $x
}

set cappitch 33.0
set rowoffset 15.8
set reference $capwidth(bias_cap_reference)
set decoupling $capwidth(bias_cap_decoupling)

# switch common mode caps, vcms west of the divider and vcmi east of it

proc reference_caps {x0 net} {
    global cappitch middle rowoffset
    for {set k 0} {$k < 3} {incr k} {
        set x [expr {$x0 + $cappitch * $k}]
        capacitor bias_cap_reference $x [expr {$middle + $rowoffset}] n $net vss
        capacitor bias_cap_reference $x [expr {$middle - $rowoffset}] s $net vss
    }
    return [expr {$x0 + $cappitch * 2}]
}

set x [expr {$reference / 2.0}]
set xcms $x
set x [reference_caps $x vcms]
set x [expr {$x + $reference / 2.0 + 1.5}]
link vcms $x

# divider, A for xr1 to xr8, B for xr9 to xr12, C for xr13 to xr16, each group centred on the row
# the units alternate in direction, so every inner node stays in one channel

set pitch 2.28
set order {A B C A A C B A A B C A A C B A}
set nodes {vdd d1 d2 d3 d4 d5 d6 d7 vcms d9 d10 d11 vcmi d13 d14 d15 vss}
set next(A) 1
set next(B) 9
set next(C) 13
set x [expr {$x + 1.5 + 0.95}]
resistor bias_res_unit $x vss vss
foreach group $order {
    set x [expr {$x + $pitch}]
    set k $next($group)
    incr next($group)
    set upper [lindex $nodes [expr {$k - 1}]]
    set lower [lindex $nodes $k]
    if {$k % 2 == 1} {
        resistor bias_res_unit $x $upper $lower
    } else {
        resistor bias_res_unit $x $lower $upper
    }
}
set x [expr {$x + $pitch}]
resistor bias_res_unit $x vss vss

set x [expr {$x + 0.95 + 1.5 + $reference / 2.0}]
set xcmi $x
set x [reference_caps $x vcmi]
set x [expr {$x + $reference / 2.0 + 1.5}]
link vcmi $x

# vcm chain, xq1 and xq2 about the centre of the row, xq3 and xq4 between them

set x [expr {$x + 1.5 + 0.95}]
resistor bias_res_chain $x vss vss
foreach {top bottom} {vdd q1 vcm q3 vss q3 vcm q1} {
    set x [expr {$x + $pitch}]
    resistor bias_res_chain $x $top $bottom
}
set x [expr {$x + $pitch}]
resistor bias_res_chain $x vss vss

set x [expr {$x + 0.95 + 1.5 + $reference / 2.0}]
set xcm $x
capacitor bias_cap_reference $x [expr {$middle + $rowoffset}] n vcm vss
capacitor bias_cap_reference $x [expr {$middle - $rowoffset}] s vcm vss

# links of the nets that both channels carry
set x [expr {$x + $reference / 2.0 + 1.5}]
foreach net {vcm vss vdd rt ra pg vbn su vbp vbpc vbnc} {
    link $net $x
    set x [expr {$x + 1.0}]
}

# threshold reference, its resistor and the mirror with the diode between its outputs
set x [expr {$x + 1.0 + $width(bias_res_reference) / 2.0}]
resistor bias_res_reference $x rt vss
set x [expr {$x + $width(bias_res_reference) / 2.0 + 1.4}]

set devices {
    bias_nfet_reference ra rt vss vss
    bias_nfet_follower pg ra rt vss
    bias_pfet_mirror vbn pg vdd vdd
    bias_pfet_mirror pg pg vdd vdd
    bias_pfet_mirror ra pg vdd vdd
    bias_pfet_mirror vbn pg vdd vdd
    bias_nfet_mirror vbn vbn vss vss
    bias_nfet_mirror vbp vbn vss vss
    bias_nfet_cascode vbpc vbn vss vss
    bias_nfet_sense su vbn vss vss
    bias_nfet_kick pg su vss vss
    bias_pfet_pullup su vss vdd vdd
    bias_pfet_diode vbp vbp vdd vdd
    bias_pfet_cascode vbpc vbpc vdd vdd
    bias_pfet_source vbnc vbp vdd vdd
    bias_nfet_diode vbnc vbnc vss vss
}
foreach {cell drain gate source body} $devices {
    set half [expr {$length($cell) / 2.0 + ($pmos($cell) ? 0.98 : 0.925)}]
    set x [expr {$x + $half}]
    transistor $cell $x $drain $gate $source $body
    set x [expr {$x + $half + 1.4}]
}

# decoupling beside the transistors that set the lines
set x [expr {$x + 1.0 + $decoupling / 2.0}]
set xdecoupling $x
foreach {north south} {vbp vbn vbpc vbnc} {
    capacitor bias_cap_decoupling $x [expr {$bandtop - 1.3 - 10.2}] n vdd $north
    capacitor bias_cap_decoupling $x [expr {$bandbottom + 1.3 + 10.2}] s $south vss
    set x [expr {$x + $decoupling + 1.14}]
}
capacitor bias_cap_decoupling $x [expr {$bandbottom + 1.3 + 10.2}] s ra vss
set x [expr {$x + $decoupling + 1.14}]
set east [expr {$x - 1.14 - $decoupling / 2.0}]

# supply rails along the block, tied to their tracks every 10 um where no other via is near
set yvdd [track_y n vdd]
set yvss [track_y s vss]
rect m4 0 [expr {$yvdd - 0.25}] $east [expr {$yvdd + 2.0}]
rect m4 0 [expr {$yvss - 2.0}] $east [expr {$yvss + 0.25}]
tie_rail n vdd $yvdd 1.0 [expr {$east - 1.0}] 10.0
tie_rail s vss $yvss 1.0 [expr {$east - 1.0}] 10.0

# ports, bias lines on met3 at the north edge over their capacitors
set ytop [expr {$yvdd + 3.5}]
foreach {net x index} [list \
    vbn [expr {$xdecoupling - 6.0}] 3 vbp [expr {$xdecoupling - 2.0}] 4 \
    vbpc [expr {$xdecoupling + 2.0}] 5 vbnc [expr {$xdecoupling + 6.0}] 6 \
    vcm $xcm 7 vcms [expr {$xcms + 33.0}] 8 vcmi [expr {$xcmi + 33.0}] 9] {
    set ytrack [track_y n $net]
    rect m2 [expr {$x - 0.13}] $ytrack [expr {$x + 0.13}] [expr {$ytop - 0.5}]
    via via2 $x $ytrack
    use n $net $x
    via via2 $x [expr {$ytop - 0.5}]
    rect m3 [expr {$x - 0.4}] [expr {$ytop - 1.0}] [expr {$x + 0.4}] $ytop
    port_label $net $x [expr {$ytop - 0.5}] $index
}

# tracks
foreach key [array names span] {
    lassign [split $key ,] channel net
    set xs [lsort -real $span($key)]
    set y [track_y $channel $net]
    rect m3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.2}]
}

# supply ports on the rails
foreach {net y index} [list vdd [expr {$yvdd + 0.9}] 1 vss [expr {$yvss - 0.9}] 2] {
    at 1.0 [expr {$y - 0.5}] 3.0 [expr {$y + 0.5}]
    label $net c m4
    port make $index
}

end_block pocband_bias
