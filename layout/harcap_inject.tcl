# harcap injector layout

set out build/layout
file mkdir $out

source [file join [file dirname [info script]] harcap_draw.tcl]

# draw a row away from the cell, then flip it about the vertical line at axis into height y
# Its tracks are moved with it, and a track that meets one of the same net at that height joins it.
proc mirror {kind y devices rail axis} {
    global tracks
    set far [expr {$y + 1000.0}]
    set before [dict keys $tracks]
    row $kind $far $devices $rail

    # An expanded device would be selected as its paint alone, and left behind by the move.
    box values -100um [format %.3fum [expr {$far - 20.0}]] 300um [format %.3fum [expr {$far + 200.0}]]
    unexpand
    select area
    lassign [select bbox] x1 y1 x2 y2
    sideways
    set shift [expr {2.0 * $axis - [magic::i2u $x1] - [magic::i2u $x2]}]
    move e [format %.3fum $shift]
    move s [format %.3fum [expr {$far - $y}]]
    select clear

    dict for {key xs} $tracks {
        if {$key in $before} continue
        dict unset tracks $key
        lassign $key layer net height
        set height [expr {$height - ($far - $y)}]
        foreach other [dict keys $tracks] {
            lassign $other other_layer other_net other_height
            if {$other_layer eq $layer && $other_net eq $net && abs($other_height - $height) < 1e-6} {
                set height $other_height
            }
        }
        foreach x $xs {
            dict lappend tracks [list $layer $net $height] [expr {2.0 * $axis - $x}]
        }
    }
}

# draw harcap_inject
proc injector {} {
    global out tracks serial
    load harcap_inject
    set tracks [dict create]
    set serial [dict create]

    # draw the INJ and INJ2 drivers
    set y 0
    set map {
        A {XIN1N INJ_INV INJ VSS 0.42 0.15 1} B {XIN2N INJ_BUF INJ_INV VSS 0.42 0.15 1}
        C {XJN1N INJ2_INV INJ2 VSS 0.42 0.15 1} D {XJN2N INJ2_BUF INJ2_INV VSS 0.42 0.15 1}
    }
    set y [row nfet $y [pattern ABCD $map] VSS]
    set map {
        A {XIN1P INJ_INV INJ VDD 1.4 0.25 1} B {XIN2P INJ_BUF INJ_INV VDD 1.4 0.25 1}
        C {XJN1P INJ2_INV INJ2 VDD 1.4 0.25 1} D {XJN2P INJ2_BUF INJ2_INV VDD 1.4 0.25 1}
    }
    set y [row pfet [expr {$y + 1.0}] [pattern ABCD $map] VDD]

    # draw the P side's bottom-plate gates, PMOS then NMOS
    # The gates sit above the drivers, so no driver track passes under the bottom-plate spines.
    set pmos_y $y
    set gates {A {XBPH BOTP INJ_BUF VTH 4 0.15 1} B {XB2PH BOT2P INJ2_BUF VTH 4 0.15 1}}
    set y [row pfet $pmos_y [pattern AB $gates] VDD]
    set nmos_y [expr {$y + 1.0}]
    set gates {A {XBPL BOTP INJ_BUF VTL 1 0.15 1} B {XB2PL BOT2P INJ2_BUF VTL 1 0.15 1}}
    row nfet $nmos_y [pattern AB $gates] VSS

    # The tap ring generator leaves a fixed bounding box on this cell, which GDS would carry as a boundary.
    property FIXED_BBOX {}
    select top cell
    set right [magic::i2u [lindex [box values] 2]]
    select clear

    # Each P-side spine and its N-side twin sit at the same distance from the axis, so the
    # mirrored N side gets the same track lengths.
    set order {}
    set nets {BOTP BOT2P INJ_BUF INJ2_BUF VSS VDD VTL VTH INJ INJ2 INJ2_INV INJ_INV BOT2N BOTN}
    foreach net $nets {lappend order [list metal3 $net]}
    set start [expr {$right + 2.0}]
    set axis [expr {$start + 0.3 + 0.6 * ([llength $nets] - 1)}]

    # mirror the P side's gates into the N side's
    set gates {A {XBNH BOTN INJ_INV VTH 4 0.15 1} B {XB2NH BOT2N INJ2_INV VTH 4 0.15 1}}
    mirror pfet $pmos_y [pattern AB $gates] VDD $axis
    set gates {A {XBNL BOTN INJ_INV VTL 1 0.15 1} B {XB2NL BOT2N INJ2_INV VTL 1 0.15 1}}
    mirror nfet $nmos_y [pattern AB $gates] VSS $axis
    property FIXED_BBOX {}

    # wire the spines and ports
    spines $start $order {VDD VSS VTL VTH INJ INJ2 BOTP BOTN BOT2P BOT2N}

    gds write $out/harcap_inject.gds
    lef write $out/harcap_inject.lef
}

# Magic goes on after a script error, so any failure must end it with an error.
file delete {*}[glob -nocomplain $out/harcap_inject.*]
if {[catch {injector} message]} {
    puts stderr "harcap_inject: $message"
    exit 1
}
quit -noprompt
