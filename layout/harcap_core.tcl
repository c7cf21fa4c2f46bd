# harcap core layout

set out build/layout
file mkdir $out

source [file join [file dirname [info script]] harcap_draw.tcl]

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
    set top {SUMP -4.8 VX -1.6 SUMN 1.6 BANKP 4.8 BANKN 4.8 VB 0}
    set bottom {INP -5.05 INN -3.95 OUTP -2.85 OUTN -1.75 BOTP -0.65 BOTN 0.45 BOT2P 1.55 BOT2N 2.65 VSS 3.75 VB 4.85}
    set x [caps 0 [expr {$y + 1.0}] $rows $map $top $bottom]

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
    lef write $out/harcap_amp.lef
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
    set map {
        D {XDRIN VSS VSS VSS 12.5 0.5 2} R {XRIN RFOLD VREFCM RTAIL 12.5 0.5 2} P {XPASS VBN VDD IBIAS 4 0.15 1}
        K {XCNDIODE VCN VCN VSS 5 4 1} I {XBSTINVN BOOST_INV BOOST VSS 0.42 0.15 1} V {XBSTVB VB BOOST VBN 2 0.15 1}
    }
    set y [row nfet $y [pattern DRRRRDPKIV $map] VSS]
    set map {E {XDRCAS VSS VSS VSS 12.5 1 2} C {XRNCAS VB VCN RSINK 12.5 1 2} F {XDRSINK VSS VSS VSS 5 0.5 2} S {XRSINK RSINK VB VSS 5 0.5 2}}
    set y [row nfet $y [pattern ECCCEFSSSF $map] VSS]
    set map {D {XDRSRC VDD VDD VDD 12.5 1 2} R {XRSRC RFOLD VBP VDD 12.5 1 2} B {XBPSRC BPMID VBP VDD 12.5 1 2}}
    set y [row pfet [expr {$y + 1.0}] [pattern DRBRBRRRBRBRD $map] VDD]
    set map {D {XDRPCAS VDD VDD VDD 12.5 1 2} B {XBPCAS VBP VCP BPMID 12.5 1 2} R {XRPCAS VB VCP RFOLD 12.5 1 2}}
    set y [row pfet $y [pattern DBRBRBRBD $map] VDD]
    set map {
        D {XDCN VDD VDD VDD 12.5 1 2} N {XCNREF CNREF CNREF VDD 12.5 1 2} S {XCNSRC VCN CNREF VDD 12.5 1 2}
        P {XCPDIODE VCP VCP VDD 3.5 2 2} I {XBSTINVP BOOST_INV BOOST VDD 1.4 0.25 1} B {XBSTBN VBN BOOST_INV VDD 8 2 1}
    }
    set y [row pfet $y [pattern DNSDPPIB $map] VDD]

    # add the VB decoupling
    set x [caps 0 [expr {$y + 1.0}] {CC CC} {C {XCVB VB VSS}} {VB 0} {VSS 3.75}]

    # wire the replica spines and ports
    set order {}
    foreach net {VSS VDD IBIAS VBN VREFCM RTAIL RFOLD BPMID CNREF RSINK VBP VCP VCN BOOST BOOST_INV VB} {lappend order [list metal3 $net]}
    lappend order {metal4 VB}
    spines [expr {max($x, 50.0) + 2.0}] $order {VDD VSS IBIAS VREFCM VBN VBP VCP VCN VB BOOST}

    # The MiM generator leaves a fixed bounding box on this cell, which GDS would carry as a boundary.
    property FIXED_BBOX {}
    gds write $out/harcap_replica.gds
    lef write $out/harcap_replica.lef
}

# Magic goes on after a script error, so any failure must end it with an error.
file delete {*}[glob -nocomplain $out/harcap_amp.* $out/harcap_replica.*]
if {[catch {amplifier; replica} message]} {
    puts stderr "harcap_core: $message"
    exit 1
}
quit -noprompt
