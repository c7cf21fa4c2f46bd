* harcap AC bench sensor, loads and reset paths
.param cload=2p
.param acm=0.5 lbias=1e12

* sensor: excitation, 3 pF in series, 1 pF to VSS per side
VEXC exc 0 0
CSERP exc inp 3p
CPINP inp 0 1p
CSERN exc inn 3p
CPINN inn 0 1p

* output loads
COUTP outp 0 {cload}
COUTN outn 0 {cload}

* reset paths, open above a few hertz
* The reset leaves VX at VB with the outputs at VREFCM, so charge on the sense
* capacitors holds VX at VB plus acm times any later output common-mode error.
LINP inp vcmi {lbias}
LINN inn vcmi {lbias}
LSUMP sump outp {lbias}
LSUMN sumn outn {lbias}
BVX vx_dc 0 V = v(vb) + {acm}*((v(outp)+v(outn))/2 - {vrefcm})
LVX vx vx_dc {lbias}

* bank plates start where the reset leaves them
* Without this guess the operating point of cm_loop fails at ff_hot in range 0.
.nodeset v(bankp)={vrefcm} v(bankn)={vrefcm}
