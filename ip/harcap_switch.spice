* harcap_switch
.subckt harcap_switch VDD VSS PD RST RSTX VX VB OUTP OUTN SUMP SUMN INP INN VREFCM VCMI VBN VBP VCP VCN
+ IBIAS IBIAS_REP BANK BANKP BANKN BOOST

* power-down drivers
* Every driver PMOS is 0.25 um long, because a 0.15 um PMOS leaks about 150 nA when off
* at ff_hot, 1 uA over the drivers while harcap sleeps. Their widths keep the W/L of 0.84/0.15.
XPD1N PD_INV PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD1P PD_INV PD VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.25 ad=0.41 as=0.41 pd=3.38 ps=3.38
XPD2N PD_BUF PD_INV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD2P PD_BUF PD_INV VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.25 ad=0.41 as=0.41 pd=3.38 ps=3.38

* bias-line pulls
XPBN VBN PD_BUF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCN VCN PD_BUF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBP VBP PD_INV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPCP VCP PD_INV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias input gate, isolated well on the replica side
* The replica's diode sits on IBIAS_REP, so the drop across this gate moves only the IBIAS pin
* and not the bias. Asleep, the gate opens and the bias source stops at its compliance, while
* the replica's always-on pass device and the VBN pull hold IBIAS_REP at VSS.
XIB IBIAS PD_INV IBIAS_REP IBIAS_REP sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ 40 mV at 10 uA at ss_cold, 0.2 nA open at ff_hot

* VX gate drivers
XRX1N RSTX_INV RSTX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRX1P RSTX_INV RSTX VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.25 ad=0.41 as=0.41 pd=3.38 ps=3.38
XRX2N VX_GATE RSTX_INV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRX2P VX_GATE RSTX_INV VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.25 ad=0.41 as=0.41 pd=3.38 ps=3.38
XRX3N VX_DUMMY VX_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRX3P VX_DUMMY VX_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.25 ad=0.41 as=0.41 pd=3.38 ps=3.38

* VX gate, isolated well on VB
* The dummy is driven from the main gate, so it takes its charge back from VX only after the main gate has opened.
XVX VX VX_GATE VB VB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1    $ short for little charge, 2 to 17 kOhm at ss_cold over VB 0.55 to 0.8 V, so VX follows VB within 35 ns
XVXD VX VX_DUMMY VX VB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84    $ half size, cancels channel and overlap charge
* VX tie to VBN while BOOST is high
* After a long sleep VX starts near 0 V, and through the VX gate alone it would lag VB by 50 ns at
* ss_cold. Tied to VBN it rises with VB, so the VX gate only has to follow the last 60 mV.
XVXT VX BOOST VBN VB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ small, for the charge it leaves when BOOST falls

* reset drivers
* RST opens the gates in a chain, each stage driven from the gate line before it. The input gates open first,
* while the summing nodes are still tied, so the charge they leave on INP and INN is not gained by C_I/C_F.
* The C_F gates follow while the outputs are still held, so each summing node closes against VREFCM.
* The output gates open last, and only then is the output well pulled to VSS.
XRS1N RST_INV RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRS1P RST_INV RST VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.25 ad=0.41 as=0.41 pd=3.38 ps=3.38
XRS2N IN_GATE RST_INV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRS2P IN_GATE RST_INV VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.25 ad=0.41 as=0.41 pd=3.38 ps=3.38
XRS3N IN_OPEN IN_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRS3P IN_OPEN IN_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.25 ad=0.41 as=0.41 pd=3.38 ps=3.38
XRS4N CF_GATE IN_OPEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRS4P CF_GATE IN_OPEN VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.25 ad=0.41 as=0.41 pd=3.38 ps=3.38
XRS5N CF_OPEN CF_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRS5P CF_OPEN CF_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.25 ad=0.41 as=0.41 pd=3.38 ps=3.38
XRS6N OUT_GATE CF_OPEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ weak, so the output gates close over 2 ns and their channel charge leaves through VREFCM
XRS6P OUT_GATE CF_OPEN VDD VDD sky130_fd_pr__pfet_01v8 w=3.3 l=0.25 ad=0.96 as=0.96 pd=7.18 ps=7.18
XRS7N OUT_OPEN OUT_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRS7P OUT_OPEN OUT_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.25 ad=0.41 as=0.41 pd=3.38 ps=3.38

* input gates, isolated well on VCMI during reset
XINP INP IN_GATE VCMI IN_WELL sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINN INN IN_GATE VCMI IN_WELL sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINT IN_WELL IN_GATE VCMI IN_WELL sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XINW IN_WELL IN_OPEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* C_F gates, in the output well
* Two fingers share the summing-node diffusion, which keeps its junction leakage low.
XCFP SUMP CF_GATE OUTP OUT_WELL sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16    $ 10 kOhm at ss_cold, 40 ns on the summing node
XCFN SUMN CF_GATE OUTN OUT_WELL sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* output gates, isolated well on VREFCM during reset
* Two fingers share the output diffusion, whose junction sets the open-gate leakage of OUTP and OUTN when hot.
* The output well is tied to VREFCM only while the gates conduct and is pulled to VSS once they are open,
* because a well held at VREFCM would forward-bias the drain of an output or summing node at 0.3 V.
XOUTP OUTP OUT_GATE VREFCM OUT_WELL sky130_fd_pr__nfet_01v8 w=27 l=0.15 nf=2 ad=3.92 as=7.83 pd=27.58 ps=55.16    $ 340 Ohm at ss_cold, under 0.5 kOhm with the reference source
XOUTN OUTN OUT_GATE VREFCM OUT_WELL sky130_fd_pr__nfet_01v8 w=27 l=0.15 nf=2 ad=3.92 as=7.83 pd=27.58 ps=55.16
* Half-size dummies on the inverted gate line take back the charge that each output gate leaves on its output.
XOUTDP OUTP OUT_OPEN OUTP OUT_WELL sky130_fd_pr__nfet_01v8 w=13.5 l=0.15 ad=1.96 as=1.96 pd=14.08 ps=14.08
XOUTDN OUTN OUT_OPEN OUTN OUT_WELL sky130_fd_pr__nfet_01v8 w=13.5 l=0.15 ad=1.96 as=1.96 pd=14.08 ps=14.08
XOUTT OUT_WELL OUT_GATE VREFCM OUT_WELL sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOUTW OUT_WELL OUT_OPEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ slow, about 50 ns, so the outputs' junctions carry the well's fall to the common-mode loop gently

* range drivers
XBK1N BANK_INV BANK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBK1P BANK_INV BANK VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.25 ad=0.41 as=0.41 pd=3.38 ps=3.38
XBK2N BANK_BUF BANK_INV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBK2P BANK_BUF BANK_INV VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.25 ad=0.41 as=0.41 pd=3.38 ps=3.38

* bank and parking switches, isolated well on VREFCM in every state
* Every terminal stays within a step's kick of VREFCM, so the tied well forward-biases nothing.
* At ss_cold both work in weak inversion and saturate near 6 uA at 0.1 V, which carries C_B through the slew.
XBKP SUMP BANK_BUF BANKP VREFCM sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 7.8 kOhm at ss_cold, a 2.3 ns pole with C_F and C_B in series
XBKN SUMN BANK_BUF BANKN VREFCM sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPKP BANKP BANK_INV VREFCM VREFCM sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 6.4 kOhm at ss_cold, the idle plate within 0.1 V of VREFCM while the output slews
XPKN BANKN BANK_INV VREFCM VREFCM sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
