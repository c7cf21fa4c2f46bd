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

# The logic column is drawn this far above the cell and moved beside the channel once the
# channel's width is known.
set far 2000.0

# draw a row of the logic column
proc aside {kind y devices rail} {
    global far
    return [expr {[row $kind [expr {$y + $far}] $devices $rail] - $far}]
}

# run the tracks into spines packed in columns, place the logic column right of them and label the ports
# A net with one track and no port is joined along that track alone. Other nets share a
# column wherever their spans keep apart, and a net with top-plate tracks has its metal4
# spine over its metal3 one. The logic column's tracks cross the channel on metal4, so they
# never meet the analog column's metal2 tracks.
proc channel {x first ports} {
    global tracks far
    set lower [dict create]
    set upper [dict create]
    dict for {key xs} $tracks {
        lassign $key layer net y
        if {$layer eq "metal5"} {
            dict lappend upper $net $y
        } else {
            dict lappend lower $net $y
        }
    }

    # join the nets that stay on one track
    set shift [dict create]
    dict for {net ys} $lower {
        if {[llength $ys] == 1 && ![dict exists $upper $net] && $net ni $ports} {
            dict set shift $net 1
        }
    }

    # take the listed nets first, then the others from the bottom up
    set rest {}
    dict for {net ys} $lower {
        if {$net ni $first && ![dict exists $shift $net]} {
            lappend rest [list $net [tcl::mathfunc::min {*}[lmap y $ys {expr {$y > $far / 2 ? $y - $far : $y}}]]]
        }
    }
    set nets $first
    foreach item [lsort -real -index 1 $rest] {lappend nets [lindex $item 0]}

    # place each net in the first column free over its span
    # A metal4 spine keeps the next column clear, and no logic track may cross it.
    set placed {}
    set crossings {}
    set columns 0
    foreach net $nets {
        set ys {}
        set across {}
        foreach y [dict get $lower $net] {
            if {$y > $far / 2} {
                lappend ys [expr {$y - $far}]
                lappend across [expr {$y - $far}]
            } else {
                lappend ys $y
            }
        }
        set high {}
        if {[dict exists $upper $net]} {
            set high [dict get $upper $net]
            set join [expr {[tcl::mathfunc::min {*}$high] - 1.6}]
            lappend ys $join
            set lo4 [expr {$join - 0.4}]
            set hi4 [expr {[tcl::mathfunc::max {*}$high] + 0.8}]
        }
        set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.8}]
        set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.8}]
        for {set column 0} {1} {incr column} {
            set free 1
            foreach item $placed {
                lassign $item other layer bottom top
                if {$layer eq "metal3" && $other == $column && $bottom < $hi + 0.6 && $top > $lo - 0.6} {set free 0}
                if {$layer eq "metal4"} {
                    if {$high ne "" && abs($other - $column) <= 1 && $bottom < $hi4 + 0.6 && $top > $lo4 - 0.6} {set free 0}
                    foreach y $across {
                        if {$column <= $other + 1 && $bottom < $y + 0.8 && $top > $y - 0.8} {set free 0}
                    }
                }
            }
            if {$high ne ""} {
                foreach item $crossings {
                    lassign $item other y
                    if {$other <= $column + 1 && $lo4 < $y + 0.8 && $hi4 > $y - 0.8} {set free 0}
                }
            }
            if {$free} break
        }
        lappend placed [list $column metal3 $lo $hi]
        if {$high ne ""} {lappend placed [list $column metal4 $lo4 $hi4]}
        foreach y $across {lappend crossings [list $column $y]}
        dict set spine $net [list $column $lo $hi $high]
        set columns [expr {max($columns, $column + 1)}]
    }

    # move the logic column beside the channel
    # An expanded device would be selected as its paint alone, and left behind by the move.
    set right [expr {$x + $columns * 1.2 + 3.0}]
    set jump [expr {$right - 2.5}]
    box values -20um [format %.3fum [expr {$far - 50.0}]] 500um [format %.3fum [expr {$far + 1000.0}]]
    unexpand
    select area
    move e [format %.3fum $right]
    move s [format %.3fum $far]
    select clear

    # draw the nets that stay on one track
    dict for {net flag} $shift {
        set y [dict get $lower $net]
        set xs [dict get $tracks [list metal2 $net $y]]
        if {$y > $far / 2} {
            set y [expr {$y - $far}]
            set xs [lmap at $xs {expr {$at + $right}}]
        }
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.2}]
    }

    # run the tracks in and draw the spines
    dict for {net place} $spine {
        lassign $place column lo hi high
        set spine_x [expr {$x + 0.3 + $column * 1.2}]
        foreach y [dict get $lower $net] {
            set xs [dict get $tracks [list metal2 $net $y]]
            if {$y > $far / 2} {
                set y [expr {$y - $far}]
                set xs [lmap at $xs {expr {$at + $right}}]
                rect metal2 [expr {$jump - 0.3}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.2}]
                via via2 $jump $y
                via via3 $jump $y
                rect metal3 [expr {$jump - 0.3}] [expr {$y - 0.22}] [expr {$jump + 0.3}] [expr {$y + 0.22}]
                rect metal4 [expr {$spine_x - 0.3}] [expr {$y - 0.22}] [expr {$jump + 0.3}] [expr {$y + 0.22}]
                via via3 $spine_x $y
            } else {
                rect metal2 [expr {[tcl::mathfunc::min $spine_x {*}$xs] - 0.3}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max $spine_x {*}$xs] + 0.3}] [expr {$y + 0.2}]
                via via2 $spine_x $y
            }
        }
        rect metal3 [expr {$spine_x - 0.3}] $lo [expr {$spine_x + 0.3}] $hi
        if {$high ne ""} {
            set join [expr {[tcl::mathfunc::min {*}$high] - 1.6}]
            foreach y $high {
                set xs [dict get $tracks [list metal5 $net $y]]
                rect metal5 [expr {[tcl::mathfunc::min $spine_x {*}$xs] - 1.0}] [expr {$y - 0.8}] [expr {[tcl::mathfunc::max $spine_x {*}$xs] + 1.0}] [expr {$y + 0.8}]
                via via4 $spine_x $y
            }
            rect metal4 [expr {$spine_x - 0.8}] [expr {$join - 0.4}] [expr {$spine_x + 0.8}] [expr {[tcl::mathfunc::max {*}$high] + 0.8}]
            via via3 $spine_x $join
        }
        if {$net in $ports} {
            box values [format %.3fum [expr {$spine_x - 0.3}]] [format %.3fum [expr {$hi - 0.8}]] [format %.3fum [expr {$spine_x + 0.3}]] [format %.3fum $hi]
            label $net c metal3
            port make
        }
    }
}

# draw harcap_comp
proc comparator {} {
    global out tracks serial far
    load harcap_comp
    set tracks [dict create]
    set serial [dict create]

    # draw the switch network, the N side below the P side as its mirror image
    # Each isolated well holds its switch split about the switch that ties the well to its source.
    set y 0
    foreach {well switch gate source} {WELLCNH XSCNH ETCNH THCH WELLCNL XSCNL ETCNL THCL} {
        lassign [copies 2 $switch PLATEN $gate $source 3 0.15] left right
        set y [row nfet $y [list $left [list [string map {WELL XW} $well]ON $well $gate $source 0.5 0.15 1] $right] VSS $well]
    }
    set y [row nfet $y {{XSONN PLATEN TRKD OUTN 2 0.15 1} {XWONON WELLON TRKD OUTN 0.5 0.15 1}} VSS WELLON]
    set y [row nfet $y {
        {XSTHN PLATEN ETHDH THDHN 2 0.15 1} {XSTLN PLATEN ETHDL THDLN 2 0.15 1} {XWONOFF WELLON TRKDB VSS 0.5 0.15 1}
        {XWCNLOFF WELLCNL ETCNLB VSS 0.5 0.15 1} {XWCNHOFF WELLCNH ETCNHB VSS 0.5 0.15 1}
    } VSS]
    set y [row pfet [expr {$y + 1.0}] [copies 4 XSONP PLATEN TRKDB OUTN 3 0.15] VDD]
    set y [row pfet $y [concat \
        [copies 4 XSOPP PLATEP EPOUTB OUTP 3 0.15] [copies 4 XSTLP PLATEP ETHDLB THDLP 3 0.15] \
        [copies 4 XSTHP PLATEP ETHDHB THDHP 3 0.15]] VDD]
    set y [row nfet [expr {$y + 1.0}] {
        {XWOPOFF WELLOP EPOUTB VSS 0.5 0.15 1} {XWCPLOFF WELLCPL ETCPLB VSS 0.5 0.15 1} {XWCPHOFF WELLCPH ETCPHB VSS 0.5 0.15 1}
    } VSS]
    set y [row nfet $y {{XSOPN PLATEP EPOUT OUTP 2 0.15 1} {XWOPON WELLOP EPOUT OUTP 0.5 0.15 1}} VSS WELLOP]
    foreach {well switch gate source} {WELLCPL XSCPL ETCPL THCL WELLCPH XSCPH ETCPH THCH} {
        lassign [copies 2 $switch PLATEP $gate $source 3 0.15] left right
        set y [row nfet $y [list $left [list [string map {WELL XW} $well]ON $well $gate $source 0.5 0.15 1] $right] VSS $well]
    }

    # draw the input capacitors as matched units, ringed by dummies
    set rows {DDD DND DPD DDD}
    set map {P {XCP GATEP PLATEP} N {XCN GATEN PLATEN} D {XDCAP VSS VSS}}
    set width [caps 0 [expr {$y + 1.0}] $rows $map {GATEP 0 GATEN 0} {PLATEP -2.0 PLATEN -2.0 VSS 3.75}]
    set y [expr {$y + 1.0 + [llength $rows] * 13.6 + 1.0}]

    # draw the gate bias switches in their well, then the well's pull-down and the tail
    # The dummies at the well's ends are 1.5 um wide, so that the n-well ring's VDD tie,
    # which sits a pitch above the middle of the widest device, clears the first source track.
    set y [row nfet $y {
        {XDSG1 WELLG WELLG WELLG 1.5 0.15 1} {XSGP GATEP TRK VREFCM 1 0.15 1} {XWGON WELLG TRK VREFCM 0.5 0.15 1}
        {XSGN GATEN TRK VREFCM 1 0.15 1} {XDSG2 WELLG WELLG WELLG 1.5 0.15 1}
    } VSS WELLG]
    set y [row nfet $y [list {XWGOFF WELLG TRKB VSS 0.5 0.15 1} {*}[copies 4 XTAIL TAIL FIRE VSS 2 0.15]] VSS]

    # draw the StrongARM in common centroid, dummies at the row ends
    set map {D {XDIN VSS VSS VSS 4 1 1} A {XINP DRAINP GATEP TAIL 4 1 1} B {XINN DRAINN GATEN TAIL 4 1 1}}
    set y [row nfet $y [pattern DABBAD $map] VSS]
    set map {D {XDCMP VSS VSS VSS 3 1 1} A {XCMPP FIREC GATEP FIREC 3 1 1} B {XCMPN FIREC GATEN FIREC 3 1 1}}
    set y [row nfet $y [pattern DABBAD $map] VSS]
    set map {D {XDLN VSS VSS VSS 1 0.5 1} A {XLNP LATCHP LATCHN DRAINP 1 0.5 1} B {XLNN LATCHN LATCHP DRAINN 1 0.5 1}}
    set y [row nfet $y [pattern DABBAD $map] VSS]
    set map {D {XDLP VDD VDD VDD 1 0.5 1} A {XLPP LATCHP LATCHN VDD 1 0.5 1} B {XLPN LATCHN LATCHP VDD 1 0.5 1}}
    set y [row pfet [expr {$y + 1.0}] [pattern DABBAD $map] VDD]
    set y [row pfet $y {
        {XPRLP LATCHP FIRE VDD 1 0.15 1} {XPRDP DRAINP FIRE VDD 1 0.15 1}
        {XPRDN DRAINN FIRE VDD 1 0.15 1} {XPRLN LATCHN FIRE VDD 1 0.15 1}
    } VDD]

    # draw the threshold enables, a three-input NAND and an inverter each, beside the switches
    set y 0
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
    foreach {left right} {ECNL ECNH ECPL ECPH ETL ETH} {
        set y [aside nfet $y [concat [dict get $pulldowns $left] [dict get $pulldowns $right]] VSS]
        set y [aside pfet [expr {$y + 1.0}] [concat [dict get $pullups $left] [dict get $pullups $right]] VDD]
        set y [expr {$y + 1.0}]
    }

    # draw the hold phase and the OUTP switch enable
    set y [aside nfet $y {
        {XHLD1 ARMFIRE ARMB ARMS3 1 0.15 1} {XHLD2 ARMS3 FIREB VSS 1 0.15 1}
        {XHLD5 HOLDB TRKB HLDS1 1.5 0.15 1} {XHLD6 HLDS1 TRKDB HLDS2 1.5 0.15 1}
        {XHLD7 HLDS2 ARMFIRE VSS 1.5 0.15 1} {XHLD11 HOLD HOLDB VSS 0.5 0.15 1}
        {XEPO1 PTRACKB TRKD EPOS1 1 0.15 1} {XEPO2 EPOS1 DIFF VSS 1 0.15 1}
        {XEPO5 PHOLDB HOLD EPOS2 1 0.15 1} {XEPO6 EPOS2 CM VSS 1 0.15 1}
        {XEPO9 EPOUT PTRACKB EPOS3 1 0.15 1} {XEPO10 EPOS3 PHOLDB VSS 1 0.15 1}
        {XEPO13 EPOUTB EPOUT VSS 0.5 0.15 1}
    } VSS]
    set y [aside pfet [expr {$y + 1.0}] {
        {XHLD3 ARMFIRE ARMB VDD 1.7 0.25 1} {XHLD4 ARMFIRE FIREB VDD 1.7 0.25 1}
        {XHLD8 HOLDB TRKB VDD 1.7 0.25 1} {XHLD9 HOLDB TRKDB VDD 1.7 0.25 1}
        {XHLD10 HOLDB ARMFIRE VDD 1.7 0.25 1} {XHLD12 HOLD HOLDB VDD 1.7 0.25 1}
        {XEPO3 PTRACKB TRKD VDD 1.7 0.25 1} {XEPO4 PTRACKB DIFF VDD 1.7 0.25 1}
        {XEPO7 PHOLDB HOLD VDD 1.7 0.25 1} {XEPO8 PHOLDB CM VDD 1.7 0.25 1}
        {XEPO11 EPOUT PTRACKB VDD 1.7 0.25 1} {XEPO12 EPOUT PHOLDB VDD 1.7 0.25 1}
        {XEPO14 EPOUTB EPOUT VDD 1.7 0.25 1}
    } VDD]

    # draw the delay and the arm latch
    set y [aside nfet [expr {$y + 1.0}] {
        {XDLY1 DLY1 TRK VSS 0.5 1 1} {XDLY3 DLY2 DLY1 VSS 0.5 1 1}
        {XDLY5 TRKDB DLY2 VSS 0.5 0.15 1} {XDLY7 TRKD TRKDB VSS 0.5 0.15 1}
        {XARM1 ARM FIRE VSS 0.5 0.15 1} {XARM2 ARM ARMB VSS 0.5 0.15 1}
        {XARM5 ARMB TRK VSS 0.5 0.15 1} {XARM6 ARMB ARM VSS 0.5 0.15 1}
    } VSS]
    set y [aside pfet [expr {$y + 1.0}] [list \
        {XDLY2 DLY1 TRK VDD 1 1 1} {XDLY4 DLY2 DLY1 VDD 1 1 1} \
        {XDLY6 TRKDB DLY2 VDD 1.7 0.25 1} {XDLY8 TRKD TRKDB VDD 1.7 0.25 1} \
        {*}[copies 2 XARM3 ARMS1 FIRE VDD 1.65 0.25] {*}[copies 2 XARM4 ARM ARMB ARMS1 1.65 0.25] \
        {*}[copies 2 XARM7 ARMS2 TRK VDD 1.65 0.25] {*}[copies 2 XARM8 ARMB ARM ARMS2 1.65 0.25] \
    ] VDD]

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

    # draw the fire buffers
    set y [aside nfet [expr {$y + 1.0}] {
        {XBFIRE1 FIREB CFIRE VSS 1 0.15 1} {XBFIRE3 FIRE FIREB VSS 2 0.15 1} {XBCMP1 FIREC FIREB VSS 2 0.15 1}
    } VSS]
    set y [aside pfet [expr {$y + 1.0}] [concat {{XBFIRE2 FIREB CFIRE VDD 1.7 0.25 1}} \
        [copies 4 XBFIRE4 FIRE FIREB VDD 2 0.25] [copies 4 XBCMP2 FIREC FIREB VDD 2 0.25]] VDD]

    # draw the latch buffers and the SR latch
    set y [aside nfet [expr {$y + 1.0}] {
        {XSBP1 SETP LATCHP VSS 0.5 0.15 1} {XSBN1 SETN LATCHN VSS 0.5 0.15 1}
        {XSRP1 QB SETP VSS 1 0.15 1} {XSRP2 QB Q VSS 0.5 0.15 1}
        {XSRN1 Q SETN VSS 1 0.15 1} {XSRN2 Q QB VSS 0.5 0.15 1} {XOUT1 CQ QB VSS 1 0.15 1}
    } VSS]
    set y [aside pfet [expr {$y + 1.0}] [concat {
        {XSBP2 SETP LATCHP VDD 1.2 0.18 1} {XSBN2 SETN LATCHN VDD 1.2 0.18 1}
        {XSRP3 SRS1 SETP VDD 1.7 0.25 1} {XSRP4 QB Q SRS1 1.7 0.25 1}
        {XSRN3 SRS2 SETN VDD 1.7 0.25 1} {XSRN4 Q QB SRS2 1.7 0.25 1}
    } [copies 2 XOUT2 CQ QB VDD 1.65 0.25]] VDD]

    # wire the channel, the matched nets in the nearest columns
    set edge $width
    dict for {key xs} $tracks {
        if {[lindex $key 2] < $far / 2} {set edge [tcl::mathfunc::max $edge {*}$xs]}
    }
    set ports {VDD VSS VREFCM OUTP OUTN THDLP THDLN THDHP THDHN THCL THCH CTRK CSEL0 CSEL1 CFIRE CQ}
    channel [expr {$edge + 3.0}] {GATEP GATEN PLATEP PLATEN DRAINP DRAINN LATCHP LATCHN TAIL} $ports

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
