* harcap bench references

.param vrefcm=0.80 vcmi=0.60 vtl=0.30 vth=1.30 ibias=10u
.param thdlp=1.275 thdln=0.325 thdhp=1.325 thdhn=0.275 thcl=0.76 thch=0.84
.param rref=100
* sensor range, 0 for gain 5 and 1 for gain 2.5
.param range=0

* supply
VDD vdd 0 {vdd}

* bias source, a PMOS mirror
* Its reference branch takes the bench's 10 uA from a supply of its own, so VDD carries
* harcap and the mirror's output branch alone. The output has a real compliance, so an
* open IBIAS input stops the current rather than forcing the pin.
VBIAS vdd_bias 0 {vdd}
IBIASREF bias_gate 0 {ibias}
XBIASREF bias_gate bias_gate vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58    $ V_SG 1.29 V at ss_cold
XBIASOUT ibias bias_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58    $ within 2% of 10 uA up to 1.3 V at ss_cold, the pin sits near 0.7 V
CBIAS ibias 0 0.2p    $ bias line from the generator, estimated

* references through their source resistance
VREFCM vrefcm_s 0 {vrefcm}
RREFCM vrefcm_s vrefcm {rref}
VCMI vcmi_s 0 {vcmi}
RCMI vcmi_s vcmi {rref}
VTL vtl_s 0 {vtl}
RTL vtl_s vtl {rref}
VTH vth_s 0 {vth}
RTH vth_s vth {rref}
VTHDLP thdlp_s 0 {thdlp}
RTHDLP thdlp_s thdlp {rref}
VTHDLN thdln_s 0 {thdln}
RTHDLN thdln_s thdln {rref}
VTHDHP thdhp_s 0 {thdhp}
RTHDHP thdhp_s thdhp {rref}
VTHDHN thdhn_s 0 {thdhn}
RTHDHN thdhn_s thdhn {rref}
VTHCL thcl_s 0 {thcl}
RTHCL thcl_s thcl {rref}
VTHCH thch_s 0 {thch}
RTHCH thch_s thch {rref}
