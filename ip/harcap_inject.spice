* harcap_inject
.subckt harcap_inject VDD VSS VTL VTH INJ INJ2 BOTP BOTN BOT2P BOT2N

* INJ drivers
XIN1N INJ_INV INJ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN1P INJ_INV INJ VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.25 ad=0.41 as=0.41 pd=3.38 ps=3.38    $ 0.25 um against sleep leakage
XIN2N INJ_BUF INJ_INV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN2P INJ_BUF INJ_INV VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.25 ad=0.41 as=0.41 pd=3.38 ps=3.38    $ 0.25 um against sleep leakage

* INJ2 drivers
XJN1N INJ2_INV INJ2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XJN1P INJ2_INV INJ2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.25 ad=0.41 as=0.41 pd=3.38 ps=3.38    $ 0.25 um against sleep leakage
XJN2N INJ2_BUF INJ2_INV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XJN2P INJ2_BUF INJ2_INV VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.25 ad=0.41 as=0.41 pd=3.38 ps=3.38    $ 0.25 um against sleep leakage

* bottom-plate gates of C_T
* Each pair shares its gate line and works as an inverter between VTL and VTH. Its two halves never
* conduct together, because VTL and VTH sit more than a threshold inside the rails.
XBPL BOTP INJ_BUF VTL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPH BOTP INJ_BUF VTH VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ little overdrive from 1.3 V, 2.3 kOhm at ss_cold
XBNL BOTN INJ_INV VTL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBNH BOTN INJ_INV VTH VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bottom-plate gates of C_T2
XB2PL BOT2P INJ2_BUF VTL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2PH BOT2P INJ2_BUF VTH VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2NL BOT2N INJ2_INV VTL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2NH BOT2N INJ2_INV VTH VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
