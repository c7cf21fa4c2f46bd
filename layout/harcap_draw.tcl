# harcap drawing procedures

# track pitch and gap between devices
set pitch 0.9
set gap 0.6

# paint a rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# draw a via with its landing pads
proc via {cut x y} {
    lassign [dict get {
        mcon {0.17 locali 0.1 0.1 metal1 0.06 0.06}
        via1 {0.26 metal1 0 0.03 metal2 0.03 0}
        via2 {0.28 metal2 0.06 0.06 metal3 0.06 0.06}
        via3 {0.32 metal3 0.06 0.06 metal4 0.06 0.06}
        via4 {1.18 metal4 0 0 metal5 0.12 0.12}
    } $cut] size low lx ly high hx hy
    set half [expr {$size / 2.0}]
    rect $low [expr {$x - $half - $lx}] [expr {$y - $half - $ly}] [expr {$x + $half + $lx}] [expr {$y + $half + $ly}]
    rect $high [expr {$x - $half - $hx}] [expr {$y - $half - $hy}] [expr {$x + $half + $hx}] [expr {$y + $half + $hy}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# note a via that a track must reach
proc reach {layer net y x} {
    global tracks
    dict lappend tracks [list $layer $net $y] $x
}

# place one kit device with its lower left corner at x y
proc device {kind name w l nf x y} {
    set params [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params guard 0
    dict set params topc 0
    dict set params botc 1
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name {*}$params
    select cell $name
    set bounds [box values]
    select clear
    return [magic::i2u [expr {[lindex $bounds 2] - [lindex $bounds 0]}]]
}

# expand a matching pattern into devices
proc pattern {letters map} {
    global serial
    set devices {}
    foreach letter [split $letters ""] {
        set spec [lassign [dict get $map $letter] prefix]
        dict incr serial $prefix
        lappend devices [list $prefix[dict get $serial $prefix] {*}$spec]
    }
    return $devices
}

# draw a row of devices in its own tap ring
# An NMOS row with a well net sits in an isolated p-well: its tap ring ties the well to that
# net, inside a deep n-well whose n-well ring is tied to VDD.
proc row {kind y devices rail {well ""}} {
    global pitch gap
    if {$well ne ""} {
        set rail $well
        set y [expr {$y + 4.5 + 2.0}]
    }
    set x 0
    set gates {}
    set drains {}
    set w 0
    foreach device $devices {
        lassign $device name d g s size
        set w [expr {max($w, $size)}]
        if {$g ne $rail && $g ni $gates} {lappend gates $g}
        foreach n [list $s $d] {if {$n ni $drains} {lappend drains $n}}
    }
    set base [expr {$y + 1.2 + [llength $gates] * $pitch + 0.99}]
    set top [expr {$base + $w + 0.7}]

    # Offsets of the generator's bounding box and gate contacts from the gate's lower edge
    set lift [expr {$kind eq "nfet" ? 0.44 : 0.5}]
    set pad [expr {$kind eq "nfet" ? 0.39 : 0.435}]

    # place the devices, run strips up to the drain tracks and gates down
    foreach device $devices {
        lassign $device name d g s w l nf
        set step [expr {$l + 0.29}]
        set width [device $kind $name $w $l $nf $x [expr {$base - $lift}]]
        set center [expr {$x + $width / 2.0}]
        set first [expr {$center - $nf * $step / 2.0}]
        set last [expr {$center + $nf * $step / 2.0}]

        # join the fingers' gate contacts
        if {$nf > 1 || ($d eq $g && $g eq $s)} {
            rect metal1 [expr {$first + 0.165}] [expr {$base - $pad}] [expr {$last - 0.165}] [expr {$base - $pad + 0.23}]
        }

        # A dummy has every terminal on the rail, so that LVS drops it.
        if {$d eq $g && $g eq $s} {
            rect metal1 [expr {$first - 0.115}] [expr {$base - $pad}] [expr {$last + 0.115}] [expr {$base + 0.3}]
        } else {
            set at [expr {$y + 1.2 + [lsearch $gates $g] * $pitch}]
            rect metal1 [expr {$center - 0.13}] [expr {$at - 0.16}] [expr {$center + 0.13}] [expr {$base - $pad + 0.2}]
            via via1 $center $at
            reach metal2 $g $at $center
        }

        # run each strip up to its track
        for {set i 0} {$i <= $nf} {incr i} {
            set n [expr {$i % 2 ? $d : $s}]
            set strip_x [expr {$first + $i * $step}]
            set at [expr {$top + [lsearch $drains $n] * $pitch}]
            rect metal1 [expr {$strip_x - 0.13}] [expr {$base + $w - 0.3}] [expr {$strip_x + 0.13}] [expr {$at + 0.16}]
            via via1 $strip_x $at
            reach metal2 $n $at $strip_x
        }
        set x [expr {$x + $width + $gap}]
    }

    # ring the row with taps
    set ytop [expr {$top + [llength $drains] * $pitch + 0.3}]
    set w [expr {$top - 0.7 - $base}]
    set right [expr {$x - $gap + 1.0}]
    set middle [expr {$base + $w / 2.0}]

    # Magic turns a p-tap that the deep n-well is painted over into an n-tap, so the well comes first.
    if {$well ne ""} {
        set next [isolate -1.265 [expr {$y - 0.265}] [expr {$right + 0.265}] [expr {$ytop + 0.265}] [expr {$middle + $pitch}]]
    } else {
        set next [expr {$ytop + 1.5}]
    }
    ring $kind $y $ytop $right $middle $rail
    return $next
}

# ring a row from y to ytop and x = 0 to right with taps, tied to rail at height middle
proc ring {kind y ytop right middle rail} {
    set params [dict merge $sky130::ruleset {full_metal 1 glc 1 grc 1 gtc 1 gbc 1 rlcov 100 tbcov 100}]
    if {$kind eq "nfet"} {
        dict set params plus_diff_type psd
        dict set params plus_contact_type psc
        dict set params sub_type psub
    } else {
        dict set params plus_diff_type nsd
        dict set params plus_contact_type nsc
        dict set params sub_type nwell
        rect nwell -1.6 [expr {$y - 0.8}] [expr {$right + 0.6}] [expr {$ytop + 0.8}]
    }
    box values [format %.3fum [expr {($right - 1.0) / 2.0}]] [format %.3fum [expr {($y + $ytop) / 2.0}]] \
        [format %.3fum [expr {($right - 1.0) / 2.0}]] [format %.3fum [expr {($y + $ytop) / 2.0}]]
    sky130::guard_ring [expr {$right + 1.0}] [expr {$ytop - $y}] $params

    # tie the ring to the rail beside the devices
    via mcon $right $middle
    via via1 $right $middle
    reach metal2 $rail $middle $right
}

# put the tap ring's outer box x1 y1 x2 y2 in a deep n-well, tie its n-well ring to VDD at height tie,
# and return the height where the next row may start
# The n-well ring reaches 0.5 um outside and 1.1 um inside the deep n-well's edge (at least 0.4 and
# 1.03 um), and the next row's n-well keeps 4.5 um from the deep n-well.
proc isolate {x1 y1 x2 y2 tie} {
    set d1 [expr {$x1 - 2.0}]
    set e1 [expr {$y1 - 2.0}]
    set d2 [expr {$x2 + 2.0}]
    set e2 [expr {$y2 + 2.0}]
    rect dnwell $d1 $e1 $d2 $e2
    rect nwell [expr {$d1 - 0.5}] [expr {$e1 - 0.5}] [expr {$d1 + 1.1}] [expr {$e2 + 0.5}]
    rect nwell [expr {$d2 - 1.1}] [expr {$e1 - 0.5}] [expr {$d2 + 0.5}] [expr {$e2 + 0.5}]
    rect nwell [expr {$d1 - 0.5}] [expr {$e1 - 0.5}] [expr {$d2 + 0.5}] [expr {$e1 + 1.1}]
    rect nwell [expr {$d1 - 0.5}] [expr {$e2 - 1.1}] [expr {$d2 + 0.5}] [expr {$e2 + 0.5}]

    # n-taps along the middle of the n-well ring
    set params [dict merge $sky130::ruleset {full_metal 1 glc 1 grc 1 gtc 1 gbc 1 rlcov 100 tbcov 100}]
    dict set params plus_diff_type nsd
    dict set params plus_contact_type nsc
    dict set params sub_type nwell
    box values [format %.3fum [expr {($d1 + $d2) / 2.0}]] [format %.3fum [expr {($e1 + $e2) / 2.0}]] \
        [format %.3fum [expr {($d1 + $d2) / 2.0}]] [format %.3fum [expr {($e1 + $e2) / 2.0}]]
    sky130::guard_ring [expr {$d2 - $d1 - 0.6}] [expr {$e2 - $e1 - 0.6}] $params
    set ring [expr {$d2 - 0.3}]
    via mcon $ring $tie
    via via1 $ring $tie
    reach metal2 VDD $tie $ring
    return [expr {$e2 + 5.3}]
}

# draw a capacitor array, one letter a unit, D a shorted dummy on VSS
# top and bottom give each plate net's track height over or under the unit's centre.
proc caps {x y rows map top bottom} {
    global serial
    set cy $y
    foreach line $rows {
        set cx $x
        foreach letter [split $line ""] {
            set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
            dict set params w 12
            dict set params l 12
            lassign [dict get $map $letter] prefix upper lower
            dict incr serial $prefix
            box values [format %.3fum $cx] [format %.3fum $cy] [format %.3fum $cx] [format %.3fum $cy]
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $prefix[dict get $serial $prefix] {*}$params
            set plate_x [expr {$cx + 6.93}]
            set plate_y [expr {$cy + 6.2}]

            # short a dummy's top plate to its bottom plate contact
            if {$upper eq $lower} {
                rect metal4 [expr {$plate_x + 5.0}] [expr {$plate_y - 5.8}] [expr {$plate_x + 6.5}] [expr {$plate_y + 5.8}]
            } else {
                set at [expr {$plate_y + [dict get $top $upper]}]
                via via4 [expr {$plate_x - 0.73}] $at
                reach metal5 $upper $at [expr {$plate_x - 0.73}]
            }

            # Via2 must keep 0.1 um from the MiM (capm.8), so the bottom plate is tapped beside it.
            set at [expr {$plate_y + [dict get $bottom $lower]}]
            via via2 [expr {$plate_x + 5.75}] $at
            reach metal2 $lower $at [expr {$plate_x + 5.75}]

            # Bottom plates keep 1.2 um apart (capm.2b) and 1.34 um from other MiMs (capm.11).
            set cx [expr {$cx + 15.1}]
        }
        set cy [expr {$cy + 13.6}]
    }
    return $cx
}

# run the tracks into their spines and label the ports
proc spines {x order ports} {
    global tracks
    set spine [dict create]
    foreach item $order {
        lassign $item layer net
        set half [expr {$layer eq "metal3" ? 0.3 : 0.8}]
        set x [expr {$x + $half}]
        dict set spine $layer.$net $x
        set x [expr {$x + $half + 0.6}]
    }
    set ends [dict create]
    dict for {key xs} $tracks {
        lassign $key layer net y
        set up [expr {$layer eq "metal2" ? "metal3" : "metal4"}]
        set spine_x [dict get $spine $up.$net]
        set lo [tcl::mathfunc::min $spine_x {*}$xs]
        set hi [tcl::mathfunc::max $spine_x {*}$xs]
        set half [expr {$layer eq "metal2" ? 0.2 : 0.8}]
        set end [expr {$layer eq "metal2" ? 0.3 : 1.0}]
        rect $layer [expr {$lo - $end}] [expr {$y - $half}] [expr {$hi + $end}] [expr {$y + $half}]
        via [expr {$layer eq "metal2" ? "via2" : "via4"}] $spine_x $y
        dict lappend ends $up.$net $y
    }
    # join a net's two spines below the upper one
    dict for {key ys} $ends {
        lassign [split $key .] layer net
        if {$layer eq "metal4" && [dict exists $ends metal3.$net]} {
            set y [expr {[tcl::mathfunc::min {*}$ys] - 2.0}]
            dict lappend ends $key $y
            dict lappend ends metal3.$net $y
            set x3 [dict get $spine metal3.$net]
            set x4 [dict get $spine $key]
            rect metal3 $x3 [expr {$y - 0.25}] $x4 [expr {$y + 0.25}]
            via via3 $x4 $y
        }
    }
    dict for {key ys} $ends {
        lassign [split $key .] layer net
        set spine_x [dict get $spine $key]
        set half [expr {$layer eq "metal3" ? 0.3 : 0.8}]
        set lo [tcl::mathfunc::min {*}$ys]
        set hi [tcl::mathfunc::max {*}$ys]
        rect $layer [expr {$spine_x - $half}] [expr {$lo - 0.8}] [expr {$spine_x + $half}] [expr {$hi + 0.8}]
        if {$net in $ports} {
            box values [format %.3fum [expr {$spine_x - $half}]] [format %.3fum $hi] [format %.3fum [expr {$spine_x + $half}]] [format %.3fum [expr {$hi + 0.8}]]
            label $net c $layer
            port make
        }
    }
    return [expr {$x + 1.0}]
}
