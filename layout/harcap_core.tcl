# harcap core layout

set out build/layout
file mkdir $out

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
proc row {kind y devices rail} {
    global pitch gap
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
    set middle [expr {$base + $w / 2.0}]
    via mcon $right $middle
    via via1 $right $middle
    reach metal2 $rail $middle $right
    return [expr {$ytop + 1.5}]
}

# draw a capacitor array, one letter a unit, D a shorted dummy on VSS
proc caps {x y rows map} {
    global serial
    # track heights over and under each unit
    set top {SUMP -4.8 VX -1.6 SUMN 1.6 BANKP 4.8 BANKN 4.8 VB 0}
    set bottom {INP -5.05 INN -3.95 OUTP -2.85 OUTN -1.75 BOTP -0.65 BOTN 0.45 BOT2P 1.55 BOT2N 2.65 VSS 3.75 VB 4.85}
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
        }
    }
    return [expr {$x + 1.0}]
}

# draw harcap_amp
proc amplifier {} {
    global out tracks serial
    load harcap_amp
    set tracks [dict create]
    set serial [dict create]

    # draw the amplifier transistors, NMOS then PMOS
    set y 0
    set map {D {XDSINK VSS VSS VSS 5 0.5 2} A {XSINKP SINKP VXG VSS 5 0.5 2} B {XSINKN SINKN VXG VSS 5 0.5 2}}
    set y [row nfet $y [pattern DABBAABBAABBAD $map] VSS]
    set map {D {XDNCAS VSS VSS VSS 12.5 1 2} A {XNCASP OUTP VCN SINKP 12.5 1 2} B {XNCASN OUTN VCN SINKN 12.5 1 2}}
    set y [row nfet $y [pattern DABBAABBAABBAD $map] VSS]
    set map {D {XDTAIL VSS VSS VSS 12.5 1 2} A {XTAIL TAIL VBN VSS 12.5 1 2}}
    set y [row nfet $y [pattern DAAAAAAAAAAAAD $map] VSS]
    set map {D {XDIN VSS VSS VSS 12.5 0.5 2} A {XINP FOLDP GP TAIL 12.5 0.5 2} B {XINN FOLDN GN TAIL 12.5 0.5 2}}
    set y [row nfet $y [pattern DABBAABBAD $map] VSS]
    set y [row nfet $y [pattern DBAABBAABD $map] VSS]
    set map {D {XDPCAS VDD VDD VDD 12.5 1 2} A {XPCASP OUTP VCP FOLDP 12.5 1 2} B {XPCASN OUTN VCP FOLDN 12.5 1 2}}
    set y [row pfet [expr {$y + 1.0}] [pattern DABBAABBAABBAD $map] VDD]
    set map {D {XDSRC VDD VDD VDD 12.5 1 2} A {XSRCP FOLDP VBP VDD 12.5 1 2} B {XSRCN FOLDN VBP VDD 12.5 1 2}}
    set y [row pfet $y [pattern DABBAABBAABBAABD $map] VDD]
    set y [row pfet $y [pattern DBAABBAABBAABBAD $map] VDD]

    # draw the capacitors in common centroid, ringed by dummies
    set map {
        A {XCIP SUMN INP} B {XCIN SUMP INN} F {XCFP SUMP OUTP} G {XCFN SUMN OUTN}
        K {XCBP BANKP OUTP} L {XCBN BANKN OUTN} U {XCTP SUMP BOTP} V {XCTN SUMN BOTN}
        W {XCT2P SUMP BOT2P} X {XCT2N SUMN BOT2N}
        S {XCSP VX OUTP} T {XCSN VX OUTN} M {XCCM VX VB} D {XDCAP VSS VSS}
    }

    # No row may hold both bank halves, because BANKP and BANKN share a track height.
    # The bank sits in the middle column, which keeps its top-plate tracks short.
    set rows {
        DDDDDDDDD
        DBAMSMABD
        DABSKTBAD
        DAFULWGBD
        DBGXLVFAD
        DABTKSBAD
        DBAMTMABD
        DDDDDDDDD
    }
    set x [caps 0 [expr {$y + 1.0}] $rows $map]

    # wire the amplifier spines and ports
    set order {}
    foreach net {VSS VDD VBN VBP VCP VCN VXG TAIL GP GN FOLDP FOLDN SINKP SINKN OUTP OUTN INP INN BOTP BOTN BOT2P BOT2N VB} {
        lappend order [list metal3 $net]
    }
    foreach net {BANKP SUMP VX SUMN BANKN} {lappend order [list metal4 $net]}
    set ports {VDD VSS INP INN SUMP SUMN GP GN OUTP OUTN VX VXG VB VBN VBP VCP VCN BANKP BANKN BOTP BOTN BOT2P BOT2N}
    spines [expr {$x + 2.0}] $order $ports

    # The MiM generator leaves a fixed bounding box on this cell, which GDS would carry as a boundary.
    property FIXED_BBOX {}
    gds write $out/harcap_amp.gds
}

# draw harcap_replica
proc replica {} {
    global out tracks serial
    load harcap_replica
    set tracks [dict create]
    set serial [dict create]

    # draw the replica and bias transistors, NMOS then PMOS
    set y 0
    set map {
        D {XDMIR VSS VSS VSS 12.5 1 2} T {XRTAIL RTAIL VBN VSS 12.5 1 2} B {XBPSINK VBP VBN VSS 11.5 1 2}
        C {XCPSINK VCP VBN VSS 11.75 1 2} I {XDIODE IBIAS IBIAS VSS 11.75 1 2} N {XCNREFSINK CNREF VBN VSS 11.75 1 2}
    }
    set y [row nfet $y [pattern DBTCIBTNBICTBD $map] VSS]
    set map {D {XDRIN VSS VSS VSS 12.5 0.5 2} R {XRIN RFOLD VREFCM RTAIL 12.5 0.5 2} P {XPASS VBN VDD IBIAS 4 0.15 1} K {XCNDIODE VCN VCN VSS 5 4 1}}
    set y [row nfet $y [pattern DRRRRDPK $map] VSS]
    set map {E {XDRCAS VSS VSS VSS 12.5 1 2} C {XRNCAS VB VCN RSINK 12.5 1 2} F {XDRSINK VSS VSS VSS 5 0.5 2} S {XRSINK RSINK VB VSS 5 0.5 2}}
    set y [row nfet $y [pattern ECCCEFSSSF $map] VSS]
    set map {D {XDRSRC VDD VDD VDD 12.5 1 2} R {XRSRC RFOLD VBP VDD 12.5 1 2} B {XBPSRC BPMID VBP VDD 12.5 1 2}}
    set y [row pfet [expr {$y + 1.0}] [pattern DRBRBRRRBRBRD $map] VDD]
    set map {D {XDRPCAS VDD VDD VDD 12.5 1 2} B {XBPCAS VBP VCP BPMID 12.5 1 2} R {XRPCAS VB VCP RFOLD 12.5 1 2}}
    set y [row pfet $y [pattern DBRBRBRBD $map] VDD]
    set map {D {XDCN VDD VDD VDD 12.5 1 2} N {XCNREF CNREF CNREF VDD 12.5 1 2} S {XCNSRC VCN CNREF VDD 12.5 1 2} P {XCPDIODE VCP VCP VDD 3.5 2 2}}
    set y [row pfet $y [pattern DNSDPP $map] VDD]

    # add the VB decoupling
    set x [caps 0 [expr {$y + 1.0}] {CC CC} {C {XCVB VB VSS}}]

    # wire the replica spines and ports
    set order {}
    foreach net {VSS VDD IBIAS VBN VREFCM RTAIL RFOLD BPMID CNREF RSINK VBP VCP VCN VB} {lappend order [list metal3 $net]}
    lappend order {metal4 VB}
    spines [expr {max($x, 50.0) + 2.0}] $order {VDD VSS IBIAS VREFCM VBN VBP VCP VCN VB}

    # The MiM generator leaves a fixed bounding box on this cell, which GDS would carry as a boundary.
    property FIXED_BBOX {}
    gds write $out/harcap_replica.gds
}

# Magic goes on after a script error, so any failure must end it with an error.
file delete $out/harcap_amp.gds $out/harcap_replica.gds
if {[catch {amplifier; replica} message]} {
    puts stderr "harcap_core: $message"
    exit 1
}
quit -noprompt
