# harcap comparator layout

set out build/layout
file mkdir $out

source [file join [file dirname [info script]] harcap_draw.tcl]

# repeat a device as single fingers
# The generator interleaves the gate contacts of a multi-finger device shorter than 0.26 um,
# which the row's strips would short, so such devices are drawn as separate fingers.
proc copies {count name d g s w l} {
    set devices {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend devices [list ${name}_$i $d $g $s $w $l 1]
    }
    return $devices
}

# The right-hand column is drawn this far above the cell, then flipped and moved beside the
# channel once the channel's width is known.
set far 2000.0

# draw a row of the right-hand column
proc aside {kind y devices rail {well ""}} {
    global far
    return [expr {[row $kind [expr {$y + $far}] $devices $rail $well] - $far}]
}

# draw a row with its middle, or its east edge, on the vertical line at x
proc placed {kind y devices rail x {align middle} {well ""}} {
    global tracks halfwidth
    set lift 1000.0
    set before [dict keys $tracks]
    set next [row $kind [expr {$y + $lift}] $devices $rail $well]

    # An expanded device would be selected as its paint alone, and left behind by the move.
    box values -50um [format %.3fum [expr {$y + $lift - 10.0}]] 300um [format %.3fum $next]
    unexpand
    select area
    lassign [lmap value [select bbox] {magic::i2u $value}] x1 y1 x2 y2
    if {$align eq "east"} {
        set shift [expr {$x - $x2}]
    } else {
        set shift [expr {$x - ($x1 + $x2) / 2.0}]
        set halfwidth [expr {max($halfwidth, ($x2 - $x1) / 2.0)}]
    }
    move e [format %.3fum $shift]
    move s [format %.3fum $lift]
    select clear

    dict for {key xs} $tracks {
        if {$key in $before} continue
        dict unset tracks $key
        lassign $key layer net height
        dict set tracks [list $layer $net [expr {$height - $lift}]] [lmap at $xs {expr {$at + $shift}}]
    }
    return [expr {$next - $lift}]
}

# draw a row as two halves mirrored about the vertical line at axis, and widen halfwidth
# Both halves lie at one height, so a net in both keeps one track across them.
proc twin {kind y west east rail axis} {
    global tracks halfwidth
    set top $y
    foreach devices [list $west $east] lift {1000.0 1500.0} flip {0 1} {
        set before [dict keys $tracks]
        set next [row $kind [expr {$y + $lift}] $devices $rail]

        # An expanded device would be selected as its paint alone, and left behind by the move.
        box values -50um [format %.3fum [expr {$y + $lift - 10.0}]] 300um [format %.3fum $next]
        unexpand
        select area
        lassign [lmap value [select bbox] {magic::i2u $value}] x1 y1 x2 y2
        if {$flip} {
            sideways
            set shift [expr {$axis + 0.7 - $x1}]
        } else {
            set shift [expr {$axis - 0.7 - $x2}]
        }
        move e [format %.3fum $shift]
        move s [format %.3fum $lift]
        select clear
        set halfwidth [expr {max($halfwidth, $x2 - $x1 + 0.7)}]

        dict for {key xs} $tracks {
            if {$key in $before} continue
            dict unset tracks $key
            lassign $key layer net height
            set height [expr {$height - $lift}]
            foreach other [dict keys $tracks [list $layer $net *]] {
                if {abs([lindex $other 2] - $height) < 1e-6} {set height [lindex $other 2]}
            }
            foreach at $xs {
                dict lappend tracks [list $layer $net $height] [expr {$flip ? $x1 + $x2 - $at + $shift : $at + $shift}]
            }
        }
        set top [expr {max($top, $next - $lift)}]
    }
    return $top
}

# end a port's one track at a spine of its own west of the cell, and label the port there
proc westport {net x} {
    global tracks
    set key [lindex [dict keys $tracks [list metal2 $net *]] 0]
    set y [lindex $key 2]
    set xs [dict get $tracks $key]
    dict unset tracks $key
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.2}]
    via via2 $x $y
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.8}] [expr {$x + 0.3}] [expr {$y + 1.6}]
    box values [format %.3fum [expr {$x - 0.3}]] [format %.3fum [expr {$y + 0.8}]] [format %.3fum [expr {$x + 0.3}]] [format %.3fum [expr {$y + 1.6}]]
    label $net c metal3
    port make
}

# run the tracks into spines, place the right-hand column beside them and label the ports
# Nets share channel columns wherever their spans keep apart. The right-hand column's tracks
# cross the channel on metal4, so they never meet the left-hand column's metal2 tracks.
proc channel {x ports local straps region mirrored axis fixed clear east} {
    global tracks far
    lassign $region low high
    set lower [dict create]
    set upper [dict create]
    set inner [dict create]
    set count [dict create]
    dict for {key xs} $tracks {
        lassign $key layer net y
        dict incr count $net
        if {$layer eq "metal5"} {
            dict lappend upper $net $y
        } elseif {[dict exists $local $net] && $y > $low && $y < $high} {
            dict lappend inner $net $y
        } else {
            dict lappend lower $net $y
        }
    }

    # sort the nets: on one track, in fixed columns, then packed from the bottom up
    set single {}
    set rest {}
    dict for {net ys} $lower {
        if {[dict get $count $net] == 1 && $net ni $ports} {
            lappend single $net
        } elseif {![dict exists $fixed $net]} {
            lappend rest [list $net [tcl::mathfunc::min {*}[lmap y $ys {expr {$y > $far / 2 ? $y - $far : $y}}]]]
        }
    }
    foreach net $single {dict unset lower $net}
    set nets [dict keys $fixed]
    foreach item [lsort -real -index 1 $rest] {
        if {[lindex $item 0] ni $east} {lappend nets [lindex $item 0]}
    }

    # place each net in the first column free over its span
    set taken {}
    set columns 0
    foreach net $nets {
        set ys [lmap y [dict get $lower $net] {expr {$y > $far / 2 ? $y - $far : $y}}]
        if {[dict exists $upper $net]} {lappend ys {*}[dict get $upper $net]}
        set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.8}]
        set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.8}]
        set column [expr {[dict exists $fixed $net] ? [dict get $fixed $net] : 0}]
        for {} {1} {incr column} {
            set free 1
            foreach item $taken {
                lassign $item other bottom top
                if {$other == $column && $bottom < $hi + 0.6 && $top > $lo - 0.6} {set free 0}
            }
            if {$free} break
            if {[dict exists $fixed $net]} {error "column [dict get $fixed $net] of $net is taken"}
        }
        lappend taken [list $column $lo $hi]
        if {$net in $clear} {lappend taken [list [expr {$column + 1}] $lo $hi]}
        dict set spine $net [list [expr {$x + 0.3 + $column * 1.2}] $lo $hi]
        set columns [expr {max($columns, $column + 1)}]
    }

    # give the east nets the last columns, each behind a clear one
    foreach net $east {
        set ys [lmap y [dict get $lower $net] {expr {$y > $far / 2 ? $y - $far : $y}}]
        incr columns
        dict set spine $net [list [expr {$x + 0.3 + $columns * 1.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.8}] [expr {[tcl::mathfunc::max {*}$ys] + 0.8}]]
        incr columns
    }

    # flip the right-hand column and move it beside the channel
    set right [expr {$x + $columns * 1.2 + 3.0}]
    set jump [expr {$right - 2.5}]
    box values -20um [format %.3fum [expr {$far - 50.0}]] 600um [format %.3fum [expr {$far + 1000.0}]]
    unexpand
    select area
    lassign [lmap value [select bbox] {magic::i2u $value}] x1 y1 x2 y2
    sideways
    move e [format %.3fum [expr {$right - $x1}]]
    move s [format %.3fum $far]
    select clear

    # draw the nets that stay on one track
    foreach net $single {
        set key [lindex [dict keys $tracks [list * $net *]] 0]
        set y [lindex $key 2]
        set xs [dict get $tracks $key]
        if {$y > $far / 2} {
            set y [expr {$y - $far}]
            set xs [lmap at $xs {expr {$x2 + $right - $at}}]
        }
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.2}]
    }

    # run the tracks in and draw the spines
    # From the height mirrored up within the local region a track also reaches across the west
    # spines, so that the spines on both sides of the StrongARM see the same crossings. Below it
    # both gates' east spines are present, so a track there stays short.
    set drop [expr {$x - 1.5}]
    set outer [expr {[tcl::mathfunc::min {*}[concat {*}[dict values $local]]] - 0.6}]
    set ends [dict create]
    dict for {net place} $spine {
        lassign $place spine_x lo hi
        foreach y [dict get $lower $net] {
            set xs [dict get $tracks [list metal2 $net $y]]
            if {$y > $far / 2} {
                set y [expr {$y - $far}]
                set xs [lmap at $xs {expr {$x2 + $right - $at}}]
                rect metal2 [expr {$jump - 0.3}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.2}]
                via via2 $jump $y
                via via3 $jump $y
                rect metal3 [expr {$jump - 0.3}] [expr {$y - 0.22}] [expr {$jump + 0.3}] [expr {$y + 0.22}]
                rect metal4 [expr {$spine_x - 0.3}] [expr {$y - 0.22}] [expr {$jump + 0.3}] [expr {$y + 0.22}]
                via via3 $spine_x $y
                continue
            }
            set west [tcl::mathfunc::min $spine_x {*}$xs]
            if {$y > $mirrored && $y < $high} {set west [expr {min($west, $outer)}]}
            rect metal2 [expr {$west - 0.3}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max $spine_x {*}$xs] + 0.3}] [expr {$y + 0.2}]
            via via2 $spine_x $y

            # tie the local spines that the track passes
            if {[dict exists $local $net]} {
                foreach at [dict get $local $net] {
                    if {$at > $west && $at < $spine_x} {
                        via via2 $at $y
                        dict lappend ends $net $at $y
                    }
                }
            }
        }
        if {[dict exists $upper $net]} {
            foreach y [dict get $upper $net] {
                set xs [dict get $tracks [list metal5 $net $y]]
                rect metal5 [expr {[tcl::mathfunc::min {*}$xs] - 1.0}] [expr {$y - 0.8}] [expr {$drop + 1.0}] [expr {$y + 0.8}]
                via via4 $drop $y
                via via3 $drop $y
                via via2 $drop $y
                rect metal3 [expr {$drop - 0.3}] [expr {$y - 0.22}] [expr {$drop + 0.3}] [expr {$y + 0.22}]
                rect metal2 [expr {$drop - 0.3}] [expr {$y - 0.2}] [expr {$spine_x + 0.3}] [expr {$y + 0.2}]
                via via2 $spine_x $y
            }
        }
        rect metal3 [expr {$spine_x - 0.3}] $lo [expr {$spine_x + 0.3}] $hi
        if {$net in $ports} {
            box values [format %.3fum [expr {$spine_x - 0.3}]] [format %.3fum [expr {$hi - 0.8}]] [format %.3fum [expr {$spine_x + 0.3}]] [format %.3fum $hi]
            label $net c metal3
            port make
        }
    }

    # run the local tracks to the spines on the sides of their devices
    dict for {net ys} $inner {
        set sides [dict get $local $net]
        set west [lmap at $sides {expr {$at < $axis ? $at : [continue]}}]
        set east [lmap at $sides {expr {$at > $axis ? $at : [continue]}}]
        foreach y $ys {
            set xs [dict get $tracks [list metal2 $net $y]]
            set reached {}
            if {[tcl::mathfunc::min {*}$xs] < $axis} {lappend reached {*}[expr {$west ne "" ? $west : $east}]}
            if {[tcl::mathfunc::max {*}$xs] > $axis} {lappend reached {*}[expr {$east ne "" ? $east : $west}]}
            set reached [lsort -unique -real $reached]
            rect metal2 [expr {[tcl::mathfunc::min {*}$xs {*}$reached] - 0.3}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs {*}$reached] + 0.3}] [expr {$y + 0.2}]
            foreach at $reached {
                via via2 $at $y
                dict lappend ends $net $at $y
            }
        }
    }

    # join each net's two sides on metal4
    dict for {net y} $straps {
        set sides [dict get $local $net]
        set west [tcl::mathfunc::min {*}$sides]
        set east [tcl::mathfunc::max {*}$sides]
        rect metal4 [expr {$west - 0.3}] [expr {$y - 0.22}] [expr {$east + 0.3}] [expr {$y + 0.22}]
        foreach at [list $west $east] {
            via via3 $at $y
            dict lappend ends $net $at $y
        }
    }
    dict for {net spines} $ends {
        set heights [dict create]
        foreach {at y} $spines {dict lappend heights $at $y}
        dict for {at ys} $heights {
            rect metal3 [expr {$at - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.8}] [expr {$at + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.8}]
        }
    }
}

# draw harcap_comp
proc comparator {} {
    global out tracks serial far halfwidth
    load harcap_comp
    set tracks [dict create]
    set serial [dict create]

    # draw the switch network, the P side against the channel and the N side as its mirror image
    # Each isolated well holds its switch split about the switch that ties the well to its source.
    # The P side's rows end at the capacitor array's east edge, so their tracks stay short.
    set rows {DDDD DNPD DDDD}
    set width [expr {[string length [lindex $rows 0]] * 15.1}]
    set y 0
    set left [placed pfet $y [concat \
        [copies 4 XSOPP PLATEP EPOUTB OUTP 3 0.15] [copies 4 XSTLP PLATEP ETPLB THDLP 3 0.15] \
        [copies 4 XSTHP PLATEP ETHDHB THDHP 3 0.15]] VDD $width east]
    set right [aside pfet $y [copies 4 XSONP PLATEN TRKDB OUTN 3 0.15] VDD]
    set y [expr {max($left, $right) + 1.0}]
    set left [placed nfet $y {
        {XWOPOFF WELLOP EPOUTB VSS 0.5 0.15 1} {XWCPLOFF WELLCPL ETCPLB VSS 0.5 0.15 1} {XWCPHOFF WELLCPH ETCPHB VSS 0.5 0.15 1}
    } VSS $width east]
    set right [aside nfet $y {
        {XSTHN PLATEN ETHDH THDHN 2 0.15 1} {XSTLN PLATEN ETHDL THDLN 2 0.15 1} {XWONOFF WELLON TRKDB VSS 0.5 0.15 1}
        {XWCNLOFF WELLCNL ETCNLB VSS 0.5 0.15 1} {XWCNHOFF WELLCNH ETCNHB VSS 0.5 0.15 1}
    } VSS]
    set y [expr {max($left, $right)}]
    set left [placed nfet $y {{XSOPN PLATEP EPOUT OUTP 2 0.15 1} {XWOPON WELLOP EPOUT OUTP 0.5 0.15 1}} VSS $width east WELLOP]
    set right [aside nfet $y {{XSONN PLATEN TRKD OUTN 2 0.15 1} {XWONON WELLON TRKD OUTN 0.5 0.15 1}} VSS WELLON]
    set y [expr {max($left, $right)}]
    foreach {side well switch gate source} {
        P WELLCPL XSCPL ETCPL THCL N WELLCNL XSCNL ETCNL THCL
        P WELLCPH XSCPH ETCPH THCH N WELLCNH XSCNH ETCNH THCH
    } {
        lassign [copies 2 $switch PLATE$side $gate $source 3 0.15] first second
        set devices [list $first [list [string map {WELL XW} $well]ON $well $gate $source 0.5 0.15 1] $second]
        if {$side eq "P"} {
            set left [placed nfet $y $devices VSS $width east $well]
        } else {
            set y [expr {max($left, [aside nfet $y $devices VSS $well])}]
        }
    }
    set switches $y

    # draw the input capacitors as matched units in one row, ringed by dummies
    # The top-plate tracks lie above the bottom-plate ones, so that each gate's spine can start
    # in its plate's channel column above the plate spine's end.
    set map {P {XCP GATEP PLATEP} N {XCN GATEN PLATEN} D {XDCAP VSS VSS}}
    set width [caps 0 [expr {$y + 1.0}] $rows $map {GATEP 0.5 GATEN 4.0} {PLATEP -3.0 PLATEN -4.0 VSS -5.0}]
    set y [expr {$y + 1.0 + [llength $rows] * 13.6 + 1.0}]

    # draw the gate bias switches in their well
    # The well's track lies between the two gate tracks, so that the well's step at the end of
    # tracking reaches both gates alike. The dummy is 1.5 um wide so that the n-well ring's VDD
    # tie, a pitch above the middle of the widest device, clears the first source track.
    set y [row nfet $y {
        {XSGP GATEP TRK VREFCM 1 0.15 1} {XWGON WELLG TRK VREFCM 0.5 0.15 1} {XSGN GATEN TRK VREFCM 1 0.15 1}
        {XDSG WELLG WELLG WELLG 1.5 0.15 1}
    } VSS WELLG]

    # Run VREFCM west to its port, since on its way east its track would lie beside GATEP's alone.
    westport VREFCM -5.0

    # draw the StrongARM and its buffers about one axis, the fire buffers and tail centred on it
    # Each matched row is a P half and its N twin mirrored about the axis, and the second row of
    # a group swaps the halves, which makes each group a common centroid. The inner nets run to
    # spines either side, the east ones in the mirror order of the west ones, so every P net sees
    # the wiring of its N twin. The axis keeps the east spines just inside the capacitor array.
    set axis [expr {$width - 16.0}]
    set halfwidth 0
    set low $y
    set map {D {XDCMP VSS VSS VSS 3 1 1} A {XCMPP FIREC GATEP FIREC 3 1 1} B {XCMPN FIREC GATEN FIREC 3 1 1}}
    set y [twin nfet $y [pattern DA $map] [pattern DB $map] VSS $axis]
    set y [twin nfet $y [pattern DB $map] [pattern DA $map] VSS $axis]
    lassign [copies 2 XBCMP1 FIREC FIREB VSS 1 0.15] west east
    set y [placed nfet $y [concat [list $west {XBFIRE1 FIREB CFIRE VSS 3 0.15 1}] [copies 2 XBFIRE3 FIRE FIREB VSS 4 0.15] \
        [list $east]] VSS $axis]
    set drivers [copies 4 XBCMP2 FIREC FIREB VDD 2 0.25]
    set y [placed pfet [expr {$y + 1.0}] [concat [lrange $drivers 0 1] [copies 2 XBFIRE2 FIREB CFIRE VDD 2.55 0.25] \
        [lrange $drivers 2 3]] VDD $axis]
    set y [placed pfet $y [copies 8 XBFIRE4 FIRE FIREB VDD 4 0.25] VDD $axis]
    set y [placed nfet [expr {$y + 1.0}] [concat [copies 2 XTAIL TAIL FIRE VSS 2 0.15] {{XWGOFF WELLG TRKB VSS 0.5 0.15 1}} \
        [lrange [copies 4 XTAIL TAIL FIRE VSS 2 0.15] 2 3]] VSS $axis]
    set mirrored $y
    set map {D {XDIN VSS VSS VSS 4 1 1} A {XINP DRAINP GATEP TAIL 4 1 1} B {XINN DRAINN GATEN TAIL 4 1 1}}
    set y [twin nfet $y [pattern DA $map] [pattern DB $map] VSS $axis]
    set y [twin nfet $y [pattern DB $map] [pattern DA $map] VSS $axis]
    set straps {}
    foreach net {LATCHP DRAINP DRAINN LATCHN} index {0 1 2 3} {dict set straps $net [expr {$y + 2.0 + $index * 0.9}]}
    set map {D {XDLN VSS VSS VSS 1 0.5 1} A {XLNP LATCHP LATCHN DRAINP 1 0.5 1} B {XLNN LATCHN LATCHP DRAINN 1 0.5 1}}
    set y [twin nfet $y [pattern DA $map] [pattern DB $map] VSS $axis]
    set y [twin nfet $y [pattern DB $map] [pattern DA $map] VSS $axis]
    set y [twin pfet [expr {$y + 1.0}] {{XPRLP LATCHP FIRE VDD 1 0.15 1} {XPRDP DRAINP FIRE VDD 1 0.15 1}} \
        {{XPRLN LATCHN FIRE VDD 1 0.15 1} {XPRDN DRAINN FIRE VDD 1 0.15 1}} VDD $axis]
    set map {D {XDLP VDD VDD VDD 1 0.5 1} A {XLPP LATCHP LATCHN VDD 1 0.5 1} B {XLPN LATCHN LATCHP VDD 1 0.5 1}}
    set y [twin pfet $y [pattern DA $map] [pattern DB $map] VDD $axis]
    set y [twin pfet $y [pattern DB $map] [pattern DA $map] VDD $axis]

    # draw the latch buffers, the P side west, and the SR latch
    set y [twin nfet [expr {$y + 1.0}] {{XSBP1 SETP LATCHP VSS 0.5 0.15 1}} {{XSBN1 SETN LATCHN VSS 0.5 0.15 1}} VSS $axis]
    set y [twin pfet [expr {$y + 1.0}] {{XSBP2 SETP LATCHP VDD 1.2 0.18 1}} {{XSBN2 SETN LATCHN VDD 1.2 0.18 1}} VDD $axis]
    set y [placed nfet [expr {$y + 1.0}] {
        {XSRP1 QB SETP VSS 1 0.15 1} {XSRP2 QB Q VSS 0.5 0.15 1} {XOUT1 CQ QB VSS 1 0.15 1}
        {XSRN2 Q QB VSS 0.5 0.15 1} {XSRN1 Q SETN VSS 1 0.15 1}
    } VSS $axis]
    set y [placed pfet [expr {$y + 1.0}] [concat {{XSRP3 SRS1 SETP VDD 1.7 0.25 1} {XSRP4 QB Q SRS1 1.7 0.25 1}} \
        [copies 2 XOUT2 CQ QB VDD 1.65 0.25] {{XSRN4 Q QB SRS2 1.7 0.25 1} {XSRN3 SRS2 SETN VDD 1.7 0.25 1}}] VDD $axis]

    # place the inner nets' spines
    # The SR latch's nets share the columns of the drain and tail spines, which end below them.
    set local {}
    foreach {side order} {
        -1 {LATCHP LATCHN DRAINP DRAINN TAIL GATEP GATEN}
        1 {LATCHN LATCHP DRAINN DRAINP TAIL GATEN GATEP}
    } {
        foreach net $order index {0 1 2 3 4 5 6} {
            dict lappend local $net [expr {$axis + $side * ($halfwidth + 1.0 + $index * 1.2)}]
        }
    }
    foreach {net side index} {SETP -1 2 SETN 1 2 Q 1 3 QB 1 4} {
        dict lappend local $net [expr {$axis + $side * ($halfwidth + 1.0 + $index * 1.2)}]
    }
    set region [list $low $y]
    set width [expr {max($width, $axis + $halfwidth + 9.0)}]

    # draw the threshold enables above the N side, a three-input NAND and an inverter each
    foreach {group first second third output stack} {
        ECNL HOLD CM SELL ETCNL ECNLS ECNH HOLD CM SELH ETCNH ECNHS
        ECPL TRKD CM SELL ETCPL ECPLS ECPH TRKD CM SELH ETCPH ECPHS
        ETL HOLD DIFF SELL ETHDL ETLS ETH HOLD DIFF SELH ETHDH ETHS
    } {
        dict set pulldowns $group [list \
            [list X${group}1 ${output}B $first ${stack}1 1.5 0.15 1] \
            [list X${group}2 ${stack}1 $second ${stack}2 1.5 0.15 1] \
            [list X${group}3 ${stack}2 $third VSS 1.5 0.15 1] \
            [list X${group}7 $output ${output}B VSS 0.5 0.15 1]]
        dict set pullups $group [list \
            [list X${group}4 ${output}B $first VDD 1.7 0.25 1] \
            [list X${group}5 ${output}B $second VDD 1.7 0.25 1] \
            [list X${group}6 ${output}B $third VDD 1.7 0.25 1] \
            [list X${group}8 $output ${output}B VDD 1.7 0.25 1]]
    }
    set y [expr {$switches + 1.0}]
    foreach {first second} {ECNL ECNH ECPL ECPH} {
        set y [aside nfet $y [concat [dict get $pulldowns $first] [dict get $pulldowns $second]] VSS]
        set y [aside pfet [expr {$y + 1.0}] [concat [dict get $pullups $first] [dict get $pullups $second]] VDD]
        set y [expr {$y + 1.0}]
    }

    # draw the arm latch level with the fire drivers, FIRE's gate track lowest, then the delay
    set y [aside nfet [expr {$y + 1.0}] {
        {XARM1 ARM FIRE VSS 0.5 0.15 1} {XARM2 ARM ARMB VSS 0.5 0.15 1}
        {XARM5 ARMB TRK VSS 0.5 0.15 1} {XARM6 ARMB ARM VSS 0.5 0.15 1}
    } VSS]
    set y [aside pfet [expr {$y + 1.0}] [concat \
        [copies 2 XARM3 ARMS1 FIRE VDD 1.65 0.25] [copies 2 XARM4 ARM ARMB ARMS1 1.65 0.25] \
        [copies 2 XARM7 ARMS2 TRK VDD 1.65 0.25] [copies 2 XARM8 ARMB ARM ARMS2 1.65 0.25]] VDD]
    set y [aside nfet [expr {$y + 1.0}] {
        {XDLY1 DLY1 TRK VSS 0.5 1 1} {XDLY3 DLY2 DLY1 VSS 0.5 1 1}
        {XDLY5 TRKDB DLY2 VSS 0.5 0.15 1} {XDLY7 TRKD TRKDB VSS 0.5 0.15 1}
        {XHDLY1 HDLY1 HOLD VSS 0.5 0.15 1} {XHDLY3 HDLY2 HDLY1 VSS 0.5 0.15 1}
        {XHDLY5 HDLY3 HDLY2 VSS 0.5 0.15 1} {XHDLY7 HDLY4 HDLY3 VSS 0.5 0.15 1}
    } VSS]
    set y [aside pfet [expr {$y + 1.0}] {
        {XDLY2 DLY1 TRK VDD 1 1 1} {XDLY4 DLY2 DLY1 VDD 1 1 1}
        {XDLY6 TRKDB DLY2 VDD 1.7 0.25 1} {XDLY8 TRKD TRKDB VDD 1.7 0.25 1}
        {XHDLY2 HDLY1 HOLD VDD 1.7 0.25 1} {XHDLY4 HDLY2 HDLY1 VDD 1.7 0.25 1}
        {XHDLY6 HDLY3 HDLY2 VDD 1.7 0.25 1} {XHDLY8 HDLY4 HDLY3 VDD 1.7 0.25 1}
    } VDD]

    set y [expr {$y + 1.0}]
    foreach {first second} {ETL ETH} {
        set y [aside nfet $y [concat [dict get $pulldowns $first] [dict get $pulldowns $second]] VSS]
        set y [aside pfet [expr {$y + 1.0}] [concat [dict get $pullups $first] [dict get $pullups $second]] VDD]
        set y [expr {$y + 1.0}]
    }

    # draw the THDLP switch enable
    set y [aside nfet $y {
        {XEPL1 ETPLB HOLD EPLS1 1.5 0.15 1} {XEPL2 EPLS1 DIFF EPLS2 1.5 0.15 1} {XEPL3 EPLS2 SELL VSS 1.5 0.15 1}
        {XEPL4 EPLS1 CM EPLS3 1.5 0.15 1} {XEPL5 EPLS3 HDLY3 VSS 1.5 0.15 1}
    } VSS]
    set y [aside pfet [expr {$y + 1.0}] [concat {{XEPL6 ETPLB HOLD VDD 1.7 0.25 1}} \
        [copies 2 XEPL7 ETPLB DIFF EPLS4 1.65 0.25] [copies 2 XEPL8 ETPLB SELL EPLS4 1.65 0.25] \
        [copies 2 XEPL9 EPLS4 CM VDD 1.65 0.25] [copies 2 XEPL10 EPLS4 HDLY3 VDD 1.65 0.25]] VDD]
    set y [expr {$y + 1.0}]

    # draw the hold phase and the OUTP switch enable
    set y [aside nfet $y {
        {XHLD1 ARMFIRE ARMB ARMS3 1 0.15 1} {XHLD2 ARMS3 FIREB VSS 1 0.15 1}
        {XHLD5 HOLDB TRKB HLDS1 1.5 0.15 1} {XHLD6 HLDS1 TRKDB HLDS2 1.5 0.15 1}
        {XHLD7 HLDS2 ARMFIRE VSS 1.5 0.15 1} {XHLD11 HOLD HOLDB VSS 0.5 0.15 1}
        {XEPO1 PTRACKB TRKD EPOS1 1 0.15 1} {XEPO2 EPOS1 DIFF VSS 1 0.15 1}
        {XEPO5 PHOLDB HDLY4 EPOS2 1 0.15 1} {XEPO6 EPOS2 CM VSS 1 0.15 1}
        {XEPO9 EPOUT PTRACKB EPOS3 1 0.15 1} {XEPO10 EPOS3 PHOLDB VSS 1 0.15 1}
        {XEPO13 EPOUTB EPOUT VSS 0.5 0.15 1}
    } VSS]
    set y [aside pfet [expr {$y + 1.0}] {
        {XHLD3 ARMFIRE ARMB VDD 1.7 0.25 1} {XHLD4 ARMFIRE FIREB VDD 1.7 0.25 1}
        {XHLD8 HOLDB TRKB VDD 1.7 0.25 1} {XHLD9 HOLDB TRKDB VDD 1.7 0.25 1}
        {XHLD10 HOLDB ARMFIRE VDD 1.7 0.25 1} {XHLD12 HOLD HOLDB VDD 1.7 0.25 1}
        {XEPO3 PTRACKB TRKD VDD 1.7 0.25 1} {XEPO4 PTRACKB DIFF VDD 1.7 0.25 1}
        {XEPO7 PHOLDB HDLY4 VDD 1.7 0.25 1} {XEPO8 PHOLDB CM VDD 1.7 0.25 1}
        {XEPO11 EPOUT PTRACKB VDD 1.7 0.25 1} {XEPO12 EPOUT PHOLDB VDD 1.7 0.25 1}
        {XEPO14 EPOUTB EPOUT VDD 1.7 0.25 1}
    } VDD]

    # draw the input buffers
    set y [aside nfet [expr {$y + 1.0}] {
        {XBTRK1 TRKB CTRK VSS 0.5 0.15 1} {XBTRK3 TRK TRKB VSS 0.5 0.15 1}
        {XBSEL1 DIFF CSEL1 VSS 0.5 0.15 1} {XBSEL3 CM DIFF VSS 0.5 0.15 1}
        {XBSEL5 SELL CSEL0 VSS 0.5 0.15 1} {XBSEL7 SELH SELL VSS 0.5 0.15 1}
    } VSS]
    set y [aside pfet [expr {$y + 1.0}] {
        {XBTRK2 TRKB CTRK VDD 1.7 0.25 1} {XBTRK4 TRK TRKB VDD 1.7 0.25 1}
        {XBSEL2 DIFF CSEL1 VDD 1.7 0.25 1} {XBSEL4 CM DIFF VDD 1.7 0.25 1}
        {XBSEL6 SELL CSEL0 VDD 1.7 0.25 1} {XBSEL8 SELH SELL VDD 1.7 0.25 1}
    } VDD]

    # wire the channel, the gates and PLATEP in fixed columns between VSS and VDD, and PLATEN at
    # the east end beside the N side, so that neither plate's tracks cross the channel
    # FIRE runs beside VDD with the next column clear, because its edge must keep pace with FIREC's.
    set edge $width
    dict for {key xs} $tracks {
        if {[lindex $key 2] < $far / 2} {set edge [tcl::mathfunc::max $edge {*}$xs]}
    }
    set ports {VDD VSS VREFCM OUTP OUTN THDLP THDLN THDHP THDHN THCL THCH CTRK CSEL0 CSEL1 CFIRE CQ}
    channel [expr {$edge + 4.5}] $ports $local $straps $region $mirrored $axis {VSS 0 PLATEP 1 GATEP 1 GATEN 2 VDD 3 FIRE 4} FIRE PLATEN

    # The MiM generator leaves a fixed bounding box on this cell, which GDS would carry as a boundary.
    property FIXED_BBOX {}
    gds write $out/harcap_comp.gds
    lef write $out/harcap_comp.lef
}

# Magic goes on after a script error, so any failure must end it with an error.
file delete {*}[glob -nocomplain $out/harcap_comp.*]
if {[catch {comparator} message]} {
    puts stderr "harcap_comp: $message"
    exit 1
}
quit -noprompt
