* harcap_amp
.subckt harcap_amp VDD VSS INP INN SUMP SUMN GP GN OUTP OUTN VX VXG VB VBN VBP VCP VCN
+ BANKP BANKN BOTP BOTN BOT2P BOT2N

* tail
XTAIL1 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58    $ 300 um2 for matching; 60 uA, under twice each folded branch's 40 uA, so a fully switched pair never starves a branch
XTAIL2 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XTAIL3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XTAIL4 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XTAIL5 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XTAIL6 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XTAIL7 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XTAIL8 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XTAIL9 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XTAIL10 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XTAIL11 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XTAIL12 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* input pair
XINP1 FOLDP GP TAIL VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58    $ deep weak inversion leaves the tail its headroom
XINP2 FOLDP GP TAIL VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XINP3 FOLDP GP TAIL VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XINP4 FOLDP GP TAIL VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XINP5 FOLDP GP TAIL VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XINP6 FOLDP GP TAIL VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XINP7 FOLDP GP TAIL VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XINP8 FOLDP GP TAIL VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XINN1 FOLDN GN TAIL VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XINN2 FOLDN GN TAIL VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XINN3 FOLDN GN TAIL VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XINN4 FOLDN GN TAIL VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XINN5 FOLDN GN TAIL VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XINN6 FOLDN GN TAIL VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XINN7 FOLDN GN TAIL VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XINN8 FOLDN GN TAIL VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58

* PMOS sources
XSRCP1 FOLDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58    $ 350 um2 for matching
XSRCP2 FOLDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XSRCP3 FOLDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XSRCP4 FOLDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XSRCP5 FOLDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XSRCP6 FOLDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XSRCP7 FOLDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XSRCP8 FOLDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XSRCP9 FOLDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XSRCP10 FOLDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XSRCP11 FOLDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XSRCP12 FOLDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XSRCP13 FOLDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XSRCP14 FOLDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XSRCN1 FOLDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XSRCN2 FOLDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XSRCN3 FOLDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XSRCN4 FOLDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XSRCN5 FOLDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XSRCN6 FOLDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XSRCN7 FOLDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XSRCN8 FOLDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XSRCN9 FOLDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XSRCN10 FOLDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XSRCN11 FOLDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XSRCN12 FOLDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XSRCN13 FOLDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XSRCN14 FOLDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* PMOS cascodes
XPCASP1 OUTP VCP FOLDP VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XPCASP2 OUTP VCP FOLDP VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XPCASP3 OUTP VCP FOLDP VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XPCASP4 OUTP VCP FOLDP VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XPCASP5 OUTP VCP FOLDP VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XPCASP6 OUTP VCP FOLDP VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XPCASN1 OUTN VCP FOLDN VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XPCASN2 OUTN VCP FOLDN VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XPCASN3 OUTN VCP FOLDN VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XPCASN4 OUTN VCP FOLDN VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XPCASN5 OUTN VCP FOLDN VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XPCASN6 OUTN VCP FOLDN VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* NMOS cascodes
XNCASP1 OUTP VCN SINKP VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XNCASP2 OUTP VCN SINKP VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XNCASP3 OUTP VCN SINKP VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XNCASP4 OUTP VCN SINKP VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XNCASP5 OUTP VCN SINKP VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XNCASP6 OUTP VCN SINKP VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XNCASN1 OUTN VCN SINKN VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XNCASN2 OUTN VCN SINKN VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XNCASN3 OUTN VCN SINKN VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XNCASN4 OUTN VCN SINKN VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XNCASN5 OUTN VCN SINKN VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XNCASN6 OUTN VCN SINKN VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* sinks
XSINKP1 SINKP VXG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ small gate keeps a near 0.53
XSINKP2 SINKP VXG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSINKP3 SINKP VXG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSINKP4 SINKP VXG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSINKP5 SINKP VXG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSINKP6 SINKP VXG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSINKN1 SINKN VXG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSINKN2 SINKN VXG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSINKN3 SINKN VXG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSINKN4 SINKN VXG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSINKN5 SINKN VXG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSINKN6 SINKN VXG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input capacitors
XCIP1 SUMN INP sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCIP2 SUMN INP sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCIP3 SUMN INP sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCIP4 SUMN INP sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCIP5 SUMN INP sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCIP6 SUMN INP sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCIP7 SUMN INP sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCIP8 SUMN INP sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCIP9 SUMN INP sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCIP10 SUMN INP sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCIN1 SUMP INN sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCIN2 SUMP INN sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCIN3 SUMP INN sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCIN4 SUMP INN sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCIN5 SUMP INN sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCIN6 SUMP INN sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCIN7 SUMP INN sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCIN8 SUMP INN sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCIN9 SUMP INN sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCIN10 SUMP INN sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* feedback capacitors
XCFP1 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCFP2 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCFN1 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCFN2 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* range bank, top plates to the bank switches
XCBP1 BANKP OUTP sky130_fd_pr__cap_mim_m3_1 w=12 l=12    $ C_B = C_F for gain 2.5
XCBP2 BANKP OUTP sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCBN1 BANKN OUTN sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCBN2 BANKN OUTN sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* test capacitors, bottom plates to the injector
XCTP SUMP BOTP sky130_fd_pr__cap_mim_m3_1 w=12 l=12    $ C_T/C_F = 0.5, untrimmed, so the ratio carries the wiring
XCTN SUMN BOTN sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCT2P SUMP BOT2P sky130_fd_pr__cap_mim_m3_1 w=12 l=12    $ second step of the range-1 test
XCT2N SUMN BOT2N sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* common-mode sense
XCSP1 VX OUTP sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCSP2 VX OUTP sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCSP3 VX OUTP sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCSN1 VX OUTN sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCSN2 VX OUTN sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCSN3 VX OUTN sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* common-mode reference
XCCM1 VX VB sky130_fd_pr__cap_mim_m3_1 w=12 l=12    $ 2C_CM
XCCM2 VX VB sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCCM3 VX VB sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCCM4 VX VB sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends
