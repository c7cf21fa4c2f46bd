output common mode after a reset, for mismatch
.include ../ip/harcap.spice

.include references.inc
.param rdrive=1k cload=2p
* control edges as harcap_seq makes them with its first clock edge at 25 ns: PD and BOOST at that edge,
* BOOST 3 cycles later, RSTX 7 cycles after PD, RST and READY one cycle after RSTX (8 cycles after PD)
.param tpd=25n tboost=175n trstx=375n trst=425n tedge=1n

* sensor at rest
CSERP 0 inp 3p
CPINP inp 0 1p
CSERN 0 inn 3p
CPINN inn 0 1p

* control nets from logic cells
VPD pd_s 0 PWL(0 {vdd} {tpd} {vdd} {tpd+tedge} 0)
RPD pd_s pd {rdrive}
VBOOST boost_s 0 PWL(0 0 {tpd} 0 {tpd+tedge} {vdd} {tboost} {vdd} {tboost+tedge} 0)
RBOOST boost_s boost {rdrive}
VRSTX rstx_s 0 PWL(0 {vdd} {trstx} {vdd} {trstx+tedge} 0)
RRSTX rstx_s rstx {rdrive}
VRST rst_s 0 PWL(0 {vdd} {trst} {vdd} {trst+tedge} 0)
RRST rst_s rst {rdrive}
VLOW low_s 0 0
RINJ low_s inj {rdrive}
RCTRK low_s ctrk {rdrive}
RCSEL0 low_s csel0 {rdrive}
RCSEL1 low_s csel1 {rdrive}
RCFIRE low_s cfire {rdrive}
RINJ2 low_s inj2 {rdrive}
VBANK bank_s 0 {range*vdd}
RBANK bank_s bank {rdrive}

XDUT vdd 0 inp inn outp outn ibias vrefcm vcmi vtl vth
+ thdlp thdln thdhp thdhn thcl thch
+ pd rst rstx inj ctrk csel0 csel1 cfire cq bank inj2 boost harcap

* output loads
COUTP outp 0 {cload}
COUTN outn 0 {cload}

.options reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(xdut.vx) v(xdut.vb) v(vrefcm) v(rst) v(vdd)
tran 2n 3u 0 5n
let half = v(vdd)[0]/2
let cm = (v(outp) + v(outn))/2
meas tran cm_late avg cm from=2.5u to=3u
meas tran ref_late avg v(vrefcm) from=2.5u to=3u
* sample VX and VB where RST falls through half the supply
meas tran t_rst when v(rst)=$&half fall=1
meas tran vx_at_rst find v(xdut.vx) at=$&t_rst
meas tran vb_at_rst find v(xdut.vb) at=$&t_rst
meas tran vx_late avg v(xdut.vx) from=2.5u to=3u
meas tran vb_late avg v(xdut.vb) from=2.5u to=3u
let cm_err = 1000*(cm_late - ref_late)
let vx_settled = 1000*(vx_late - vb_late)
let vx_err = 1000*(vx_at_rst - vb_at_rst)
echo "cm_err_mv = $&cm_err"
echo "vx_err_mv = $&vx_err"
echo "vx_settled_mv = $&vx_settled"
.endc
.end
