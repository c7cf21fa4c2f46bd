* harcap_replica
.subckt harcap_replica VDD VSS IBIAS VREFCM VBN VBP VCP VCN VB BOOST

* bias input
XDIODE1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=23.5 l=1 ad=6.815 as=6.815 pd=47.58 ps=47.58    $ 60 uA in the tail at its 0.2 V drain
XDIODE2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=23.5 l=1 ad=6.815 as=6.815 pd=47.58 ps=47.58
* IBIAS and VBN are separate ports, so an NMOS that is always on joins them.
* While PD holds VBN low, the bench current flows through it into the pull.
XPASS1 VBN VDD IBIAS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up boost
* BOOST is high for the first three cycles after power-down. The extra current lifts VBN past its
* final value, so every mirror slews its line several times faster, and VBN falls back to the diode
* once BOOST is low, four cycles before the VX gate opens. VB (here) and VX (in harcap_switch) are
* tied to VBN meanwhile. VBN ends 55 to 70 mV below VB at every corner, so the replica has little
* left to move, and the sinks conduct while their sources come up.
XBSTINVN1 BOOST_INV BOOST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBSTINVP1 BOOST_INV BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.25 ad=0.41 as=0.41 pd=3.38 ps=3.38    $ 0.25 um against sleep leakage
XBSTBN1 VBN BOOST_INV VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ sized at ss_cold, 1.62 V, for VB and VX from 0 V; 6 um is the least that works there
XBSTVB1 VB BOOST VBN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBP branch
XBPSINK1 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=1 ad=6.67 as=6.67 pd=46.58 ps=46.58    $ 70 uA in each PMOS source, 20 uA to slew VBP after power-down
XBPSINK2 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
XBPSINK3 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
XBPSINK4 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
XBPSRC1 BPMID VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XBPSRC2 BPMID VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XBPSRC3 BPMID VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XBPSRC4 BPMID VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XBPCAS1 VBP VCP BPMID VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XBPCAS2 VBP VCP BPMID VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XBPCAS3 VBP VCP BPMID VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XBPCAS4 VBP VCP BPMID VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* VCP branch
XCPSINK1 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=23.5 l=1 ad=6.815 as=6.815 pd=47.58 ps=47.58
XCPSINK2 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=23.5 l=1 ad=6.815 as=6.815 pd=47.58 ps=47.58
XCPDIODE1 VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58    $ PMOS sources at 0.16 V at ss_hot
XCPDIODE2 VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58

* VCN branch
* VCN takes its current from a reference of its own rather than from VBP, so that it
* rises with VBN while VBP is still slewing down from VDD after power-down.
XCNREFSINK1 CNREF VBN VSS VSS sky130_fd_pr__nfet_01v8 w=23.5 l=1 ad=6.815 as=6.815 pd=47.58 ps=47.58
XCNREF1 CNREF CNREF VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XCNSRC1 VCN CNREF VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XCNDIODE1 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ sinks at 0.15 V at ss_hot

* replica half circuit, half scale
* Its input sits at VREFCM and its output drives its own sink gates, so VB is the
* sink-gate voltage that balances the amplifier with its outputs at VREFCM.
XRTAIL1 RTAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XRTAIL2 RTAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XRTAIL3 RTAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XRIN1 RFOLD VREFCM RTAIL VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XRIN2 RFOLD VREFCM RTAIL VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XRIN3 RFOLD VREFCM RTAIL VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XRIN4 RFOLD VREFCM RTAIL VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XRSRC1 RFOLD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XRSRC2 RFOLD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XRSRC3 RFOLD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XRSRC4 RFOLD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XRSRC5 RFOLD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XRSRC6 RFOLD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XRSRC7 RFOLD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XRPCAS1 VB VCP RFOLD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XRPCAS2 VB VCP RFOLD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XRPCAS3 VB VCP RFOLD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XRNCAS1 VB VCN RSINK VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XRNCAS2 VB VCN RSINK VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XRNCAS3 VB VCN RSINK VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XRSINK1 RSINK VB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRSINK2 RSINK VB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRSINK3 RSINK VB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VB decoupling
XCVB1 VB VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCVB2 VB VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCVB3 VB VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCVB4 VB VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends
