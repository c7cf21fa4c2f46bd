* harcap wake bench, shared by both ranges
.include ../ip/harcap.spice
.include seq_cosim.inc

.include references.inc
.param cload=2p vstep=0.5
* EN's start; 24 ns puts its rise just after a clock edge, the latest phase for the wake
.param ten=0
* excitation step per side for vstep/5 at the pins in range 0, behind the 3 pF / 1 pF / 3 pF divider
* Range 1 doubles it, so the output step is vstep at either gain.
.param vexc={vstep/5*7/3/2*(1+range)}

* sensor: excitation, 3 pF in series, 1 pF to VSS per side
VEXP exp_s 0 PWL(0 0 2u 0 2.005u {vexc})
REXP exp_s exp 1k
VEXN exn_s 0 PWL(0 0 2u 0 2.005u {-vexc})
REXN exn_s exn 1k
CSERP exp inp 3p
CPINP inp 0 1p
CSERN exn inn 3p
CPINN inn 0 1p

* sequencer inputs: reset pulse, clock, wake at t = 0
VRSTN rstn_s 0 PWL(0 {vdd} 0.5n {vdd} 1.5n 0 10n 0 11n {vdd})
RRSTN rstn_s rstn 1k
VCLK clk_s 0 PULSE(0 {vdd} 25n 2n 2n 23n 50n)
RCLK clk_s clk 1k
VEN en_s 0 PWL(0 0 {ten} 0 {ten+5n} {vdd})
REN en_s en 1k
VTM tm_s 0 0
RTM tm_s tm 1k
VRANGE range_s 0 {range*vdd}
RRANGE range_s range 1k

XDUT vdd 0 inp inn outp outn ibias vrefcm vcmi vtl vth
+ thdlp thdln thdhp thdhn thcl thch
+ pd rst rstx inj ctrk csel0 csel1 cfire cq bank inj2 boost harcap

* output loads
COUTP outp 0 {cload}
COUTN outn 0 {cload}

* start as after a long sleep or at power-up, when VB and VX have leaked to VSS
.ic v(xdut.vb)=0 v(xdut.vx)=0

.options reltol=1e-4 abstol=1e-13 vntol=1e-7
.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) i(VDD) v(xdut.vb) v(xdut.vx) v(rstx) v(vdd) v(vrefcm) v(en)
+ v(xdut.bankp) v(xdut.bankn) v(xdut.sump) v(xdut.sumn)
tran 2n 20u 0 5n
let idd = -i(VDD)

* VB at the opening of the VX gate (RSTX through half the supply) against the end of the window
let half = v(vdd)[0]/2
meas tran t_open when v(rstx)=$&half fall=1
meas tran vb_open find v(xdut.vb) at=$&t_open
meas tran vb_end avg v(xdut.vb) from=19u to=20u
let vb_drift = 1000*(vb_end - vb_open)
let vb_release = -vb_drift
echo "vb_drift_mv = $&vb_drift"
echo "vb_release_mv = $&vb_release"

* VX as the VX gate opens, against VB at the end of the window
meas tran vx_open find v(xdut.vx) at=$&t_open
let vx_release = 1000*(vx_open - vb_end)
echo "vx_release_mv = $&vx_release"

* settled output common mode against VREFCM, which an unemptied bank or VX error would move
let cm = (v(outp) + v(outn))/2
meas tran cm_end avg cm from=19u to=20u
meas tran ref_end avg v(vrefcm) from=19u to=20u
let cm_ref_mv = 1000*(cm_end - ref_end)
echo "cm_ref_mv = $&cm_ref_mv"

* bank terminals against their well on VREFCM
* An idle plate lags the output through its parking switch, and a summing node takes the kick
* of each step. A terminal below the well forward-biases its junction.
let dev_bankp = abs(v(xdut.bankp) - v(vrefcm))
let dev_bankn = abs(v(xdut.bankn) - v(vrefcm))
let dev_sump = abs(v(xdut.sump) - v(vrefcm))
let dev_sumn = abs(v(xdut.sumn) - v(vrefcm))
meas tran dev_bankp_max max dev_bankp from=0.1u to=20u
meas tran dev_bankn_max max dev_bankn from=0.1u to=20u
meas tran dev_sump_max max dev_sump from=0.1u to=20u
meas tran dev_sumn_max max dev_sumn from=0.1u to=20u
let bank_plate = dev_bankp_max
if dev_bankn_max > bank_plate
  let bank_plate = dev_bankn_max
end
let sum_kick = dev_sump_max
if dev_sumn_max > sum_kick
  let sum_kick = dev_sumn_max
end
let bank_plate_mv = 1000*bank_plate
let sum_kick_mv = 1000*sum_kick
echo "bank_plate_mv = $&bank_plate_mv"
echo "sum_kick_mv = $&sum_kick_mv"

set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wake.dat v(outp) v(outn) v(inp) v(inn) idd v(en)
.endc
