* harcap
.include harcap_amp.spice
.include harcap_replica.spice
.include harcap_switch.spice
.include harcap_inject.spice
.include harcap_comp.spice

.subckt harcap VDD VSS INP INN OUTP OUTN IBIAS VREFCM VCMI VTL VTH
+ THDLP THDLN THDHP THDHN THCL THCH
+ PD RST RSTX INJ CTRK CSEL0 CSEL1 CFIRE CQ BANK INJ2 BOOST
* amplifier and its bias
XAMP VDD VSS INP INN SUMP SUMN SUMP SUMN OUTP OUTN VX VX VB VBN VBP VCP VCN
+ BANKP BANKN BOTP BOTN BOT2P BOT2N harcap_amp
XREP VDD VSS IBIAS_REP VREFCM VBN VBP VCP VCN VB BOOST harcap_replica

* reset and power-down gates
XSW VDD VSS PD RST RSTX VX VB OUTP OUTN SUMP SUMN INP INN VREFCM VCMI
+ VBN VBP VCP VCN IBIAS IBIAS_REP BANK BANKP BANKN BOOST harcap_switch

* test charge and comparator
XINJ VDD VSS VTL VTH INJ INJ2 BOTP BOTN BOT2P BOT2N harcap_inject
XCMP VDD VSS VREFCM OUTP OUTN THDLP THDLN THDHP THDHN THCL THCH
+ CTRK CSEL0 CSEL1 CFIRE CQ harcap_comp
.ends
