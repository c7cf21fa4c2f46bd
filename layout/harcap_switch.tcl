# harcap switch layout

set out build/layout
file mkdir $out

source [file join [file dirname [info script]] harcap_draw.tcl]

# draw an NMOS row in its own isolated p-well, tied to well, with the drain tracks of lead first
# This follows row in harcap_draw.tcl with four changes. The n-well ring is tied below the gate tracks,
# because at middle + pitch the VDD track overlaps the first drain track of a row under 1.2 um wide.
# Devices are aligned to the row's top, so a short one keeps short strips and does not run them
# the height of its neighbours. The tracks of lead come first, so that a summing node's track and
# its output's can be kept apart. Under 0.26 um the generator puts every second finger's gate contact
# on top at a 0.48 um pitch: a two-finger device then gets its second gate through a poly bridge,
# strips that clear the top contact, and a first drain track 0.2 um higher, over which that contact's
# metal grows to its minimum area.
proc well_row {y devices well {lead {}}} {
    global pitch gap
    set y [expr {$y + 4.5 + 2.0}]
    set x 0
    set gates {}
    set drains $lead
    set height 0
    set clear 0.7
    foreach device $devices {
        lassign $device name d g s w l nf
        set height [expr {max($height, $w)}]
        if {$nf > 1 && $l < 0.26} {set clear 0.9}
        if {$g ne $well && $g ni $gates} {lappend gates $g}
        foreach n [list $s $d] {if {$n ni $drains} {lappend drains $n}}
    }
    set base [expr {$y + 1.2 + [llength $gates] * $pitch + 0.99}]
    set top [expr {$base + $height + $clear}]

    # place the devices, run strips up to the drain tracks and gates down
    foreach device $devices {
        lassign $device name d g s w l nf
        set low [expr {$base + $height - $w}]
        set split [expr {$nf > 1 && $l < 0.26}]
        if {$split && $nf != 2} {error "$name: only two fingers can alternate their gate contacts"}
        set step [expr {$l + ($split ? 0.33 : 0.29)}]
        set width [device nfet $name $w $l $nf $x [expr {$low - 0.44}]]
        set center [expr {$x + $width / 2.0}]
        set first [expr {$center - $nf * $step / 2.0}]
        set last [expr {$center + $nf * $step / 2.0}]

        # join the fingers' gate contacts
        if {$nf > 1 || ($d eq $g && $g eq $s)} {
            rect metal1 [expr {$first + 0.165}] [expr {$low - 0.39}] [expr {$last - 0.165}] [expr {$low - 0.16}]
        }
        if {$split} {
            rect poly [expr {$first + $step / 2.0}] [expr {$low - 0.33}] [expr {$last - $step / 2.0 + $l / 2.0}] [expr {$low - 0.12}]
            rect metal1 [expr {$center + 0.095}] [expr {$low + $w + 0.16}] [expr {$center + 0.385}] [expr {$low + $w + 0.55}]
        }

        # A dummy has every terminal on the well, so that LVS drops it.
        if {$d eq $g && $g eq $s} {
            rect metal1 [expr {$first - 0.115}] [expr {$low - 0.39}] [expr {$last + 0.115}] [expr {$low + 0.3}]
        } else {
            set at [expr {$y + 1.2 + [lsearch $gates $g] * $pitch}]
            rect metal1 [expr {$center - 0.13}] [expr {$at - 0.16}] [expr {$center + 0.13}] [expr {$low - 0.19}]
            via via1 $center $at
            reach metal2 $g $at $center
        }

        # run each strip up to its track, a split device's strips clear of the top gate contact
        for {set i 0} {$i <= $nf} {incr i} {
            set n [expr {$i % 2 ? $d : $s}]
            set strip_x [expr {$first + $i * $step}]
            lassign [expr {$split ? [lindex {{-0.13 0.06} {-0.2 -0.05} {0.05 0.2}} $i] : {-0.13 0.13}}] left right
            set at [expr {$top + [lsearch $drains $n] * $pitch}]
            rect metal1 [expr {$strip_x + $left}] [expr {$low + $w - 0.3}] [expr {$strip_x + $right}] [expr {$at + 0.16}]
            set strip_x [expr {$strip_x + ($left + $right) / 2.0}]
            via via1 $strip_x $at
            reach metal2 $n $at $strip_x
        }
        set x [expr {$x + $width + $gap}]
    }

    # ring the row with taps inside its deep n-well
    # Magic turns a p-tap that the deep n-well is painted over into an n-tap, so the well comes first.
    set ytop [expr {$top + [llength $drains] * $pitch + 0.3}]
    set right [expr {$x - $gap + 1.0}]
    set middle [expr {$base + $height / 2.0}]
    set next [isolate -1.265 [expr {$y - 0.265}] [expr {$right + 0.265}] [expr {$ytop + 0.265}] [expr {$y + 0.3}]]
    ring nfet $y $ytop $right $middle $well
    return $next
}

# draw harcap_switch
proc switches {} {
    global out tracks serial
    load harcap_switch
    set tracks [dict create]
    set serial [dict create]

    # draw the VX gate beside its dummy, in the VB well
    set y 0
    set map {X {XVX VX VX_GATE VB 1.26 0.15 1} H {XVXD VX VX_DUMMY VX 0.63 0.15 1} T {XVXT VX BOOST VBN 0.5 0.15 1}}
    set y [well_row $y [pattern XHT $map] VB]

    # draw the VX gate drivers
    set map {A {XRX1N RSTX_INV RSTX VSS 0.42 0.15 1} B {XRX2N VX_GATE RSTX_INV VSS 0.42 0.15 1} C {XRX3N VX_DUMMY VX_GATE VSS 0.42 0.15 1}}
    set y [row nfet $y [pattern ABC $map] VSS]
    set map {A {XRX1P RSTX_INV RSTX VDD 1.4 0.25 1} B {XRX2P VX_GATE RSTX_INV VDD 1.4 0.25 1} C {XRX3P VX_DUMMY VX_GATE VDD 1.4 0.25 1}}
    set y [row pfet [expr {$y + 1.0}] [pattern ABC $map] VDD]

    # draw the reset chain
    set map {
        A {XRS1N RST_INV RST VSS 0.42 0.15 1} B {XRS2N IN_GATE RST_INV VSS 0.42 0.15 1} C {XRS3N IN_OPEN IN_GATE VSS 0.42 0.15 1}
        D {XRS4N CF_GATE IN_OPEN VSS 0.42 0.15 1} E {XRS5N CF_OPEN CF_GATE VSS 0.42 0.15 1} F {XRS6N OUT_GATE CF_OPEN VSS 0.42 1 1}
        G {XRS7N OUT_OPEN OUT_GATE VSS 0.42 0.15 1}
    }
    set y [row nfet $y [pattern ABCDEFG $map] VSS]
    set map {
        A {XRS1P RST_INV RST VDD 1.4 0.25 1} B {XRS2P IN_GATE RST_INV VDD 1.4 0.25 1} C {XRS3P IN_OPEN IN_GATE VDD 1.4 0.25 1}
        D {XRS4P CF_GATE IN_OPEN VDD 1.4 0.25 1} E {XRS5P CF_OPEN CF_GATE VDD 1.4 0.25 1} F {XRS6P OUT_GATE CF_OPEN VDD 3.3 0.25 1}
        G {XRS7P OUT_OPEN OUT_GATE VDD 1.4 0.25 1}
    }
    set y [row pfet [expr {$y + 1.0}] [pattern ABCDEFG $map] VDD]

    # draw the input gates and their well tie
    set map {P {XINP INP IN_GATE VCMI 1 0.15 1} T {XINT IN_WELL IN_GATE VCMI 0.42 0.15 1} N {XINN INN IN_GATE VCMI 1 0.15 1}}
    set y [well_row $y [pattern PTN $map] IN_WELL]

    # draw the well switches between the two wells they pull
    set map {I {XINW IN_WELL IN_OPEN VSS 0.42 0.15 1} O {XOUTW OUT_WELL OUT_OPEN VSS 0.42 8 1}}
    set y [row nfet $y [pattern IO $map] VSS]

    # draw the output and C_F gates and their well tie
    # The summing nodes take the lowest drain tracks, away from the outputs', because their coupling adds to C_F.
    set map {
        A {XCFP SUMP CF_GATE OUTP 1 0.15 2} P {XOUTP OUTP OUT_GATE VREFCM 13.5 0.15 2} T {XOUTT OUT_WELL OUT_GATE VREFCM 0.42 0.15 1}
        N {XOUTN OUTN OUT_GATE VREFCM 13.5 0.15 2} B {XCFN SUMN CF_GATE OUTN 1 0.15 2}
        Q {XOUTDP OUTP OUT_OPEN OUTP 13.5 0.15 1} R {XOUTDN OUTN OUT_OPEN OUTN 13.5 0.15 1}
    }
    set y [well_row $y [pattern AQPTNRB $map] OUT_WELL {SUMP VREFCM SUMN OUT_WELL OUTP OUTN}]

    # draw the bank and parking switches
    set map {K {XPKP BANKP BANK_INV VREFCM 2 0.15 1} P {XBKP SUMP BANK_BUF BANKP 2 0.15 1} N {XBKN SUMN BANK_BUF BANKN 2 0.15 1} L {XPKN BANKN BANK_INV VREFCM 2 0.15 1}}
    set y [well_row $y [pattern KPNL $map] VREFCM]

    # draw the range drivers
    set map {A {XBK1N BANK_INV BANK VSS 0.42 0.15 1} B {XBK2N BANK_BUF BANK_INV VSS 0.42 0.15 1}}
    set y [row nfet $y [pattern AB $map] VSS]
    set map {A {XBK1P BANK_INV BANK VDD 1.4 0.25 1} B {XBK2P BANK_BUF BANK_INV VDD 1.4 0.25 1}}
    set y [row pfet [expr {$y + 1.0}] [pattern AB $map] VDD]

    # draw the power-down drivers and bias-line pulls
    set map {A {XPD1N PD_INV PD VSS 0.42 0.15 1} B {XPD2N PD_BUF PD_INV VSS 0.42 0.15 1} N {XPBN VBN PD_BUF VSS 1 0.15 1} C {XPCN VCN PD_BUF VSS 1 0.15 1}}
    set y [row nfet $y [pattern ABNC $map] VSS]
    set map {A {XPD1P PD_INV PD VDD 1.4 0.25 1} B {XPD2P PD_BUF PD_INV VDD 1.4 0.25 1} P {XPBP VBP PD_INV VDD 2 0.15 1} C {XPCP VCP PD_INV VDD 2 0.15 1}}
    set y [row pfet [expr {$y + 1.0}] [pattern ABPC $map] VDD]

    # draw the bias input gate in its well on the replica side
    set map {I {XIB IBIAS PD_INV IBIAS_REP 1 0.15 1}}
    set y [well_row $y [pattern I $map] IBIAS_REP]

    # The tap rings leave a fixed bounding box on this cell, which would hide the rows' extent.
    property FIXED_BBOX {}

    # wire the switch spines and ports
    # The wells, summing nodes, bank plates and gate lines take the spines nearest the rows.
    # VREFCM runs between the two summing nodes, the outputs' spines stay apart from theirs,
    # and VX has quiet neighbours (VB and VCMI), so that its gates' edges reach it only through their own row.
    select top cell
    set right [magic::i2u [lindex [box values] 2]]
    select clear
    set order {}
    foreach net {
        OUT_WELL IN_WELL BANKP SUMP VREFCM SUMN BANKN OUT_GATE CF_GATE IN_GATE VX_GATE VX_DUMMY VB VX
        VCMI OUTP OUTN INP INN IBIAS IBIAS_REP PD_INV PD_BUF BANK_INV BANK_BUF
        OUT_OPEN IN_OPEN CF_OPEN RST_INV RSTX_INV RST RSTX PD BANK BOOST VBN VCN VBP VCP VSS VDD
    } {
        lappend order [list metal3 $net]
    }
    set ports {VDD VSS PD RST RSTX VX VB OUTP OUTN SUMP SUMN INP INN VREFCM VCMI VBN VBP VCP VCN IBIAS IBIAS_REP BANK BANKP BANKN BOOST}
    spines [expr {$right + 2.0}] $order $ports

    gds write $out/harcap_switch.gds
    lef write $out/harcap_switch.lef
}

# Magic goes on after a script error, so any failure must end it with an error.
file delete {*}[glob -nocomplain $out/harcap_switch.*]
if {[catch {switches} message]} {
    puts stderr "harcap_switch: $message"
    exit 1
}
quit -noprompt
