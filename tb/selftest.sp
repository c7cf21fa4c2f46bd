tester mode from sleep, four comparisons and PASS, in either range
.include ../ip/harcap.spice
.include seq_cosim.inc

.include references.inc
.param cload=2p
.csparam tstop={3.4u + 1.4u*range}

* sensor at rest: excitation held at 0, 3 pF in series, 1 pF to VSS per side
VEXP exp_s 0 0
REXP exp_s exp 1k
VEXN exn_s 0 0
REXN exn_s exn 1k
CSERP exp inp 3p
CPINP inp 0 1p
CSERN exn inn 3p
CPINN inn 0 1p

* sequencer inputs: reset pulse, clock, wake at t = 0 with TM high
VRSTN rstn_s 0 PWL(0 {vdd} 0.5n {vdd} 1.5n 0 10n 0 11n {vdd})
RRSTN rstn_s rstn 1k
VCLK clk_s 0 PULSE(0 {vdd} 25n 2n 2n 23n 50n)
RCLK clk_s clk 1k
VEN en_s 0 PWL(0 0 5n {vdd})
REN en_s en 1k
VTM tm_s 0 PWL(0 0 5n {vdd})
RTM tm_s tm 1k
VRANGE range_s 0 {range*vdd}
RRANGE range_s range 1k

XDUT vdd 0 inp inn outp outn ibias vrefcm vcmi vtl vth
+ thdlp thdln thdhp thdhn thcl thch
+ pd rst rstx inj ctrk csel0 csel1 cfire cq bank inj2 boost harcap

* output loads, and the sequencer's input on CQ
COUTP outp 0 {cload}
COUTN outn 0 {cload}
CCQ cq 0 5f

* start as after a long sleep or at power-up, when VB and VX have leaked to VSS
.ic v(xdut.vb)=0 v(xdut.vx)=0

.options reltol=1e-4 abstol=1e-13 vntol=1e-7
.control
set num_threads=1
save v(outp) v(outn) v(ctrk) v(cfire) v(cq) v(done) v(pass) v(inj) v(inj2) v(range) v(vdd)
+ v(xdut.xcmp.platep) v(xdut.xcmp.platen) v(xdut.xcmp.q) v(xdut.xcmp.qb)
+ v(xdut.xcmp.arm) v(xdut.xcmp.armb)

* run past DONE, which rises 3.18 us after EN in range 0 and 1.4 us later in range 1
tran 1n $&tstop 0 2n

* read DONE and PASS at the end of the run
* Both hold once the test is done. DONE must also have been low, because the bridges drive
* an unknown output high. PASS is printed only after DONE, and no measure feeds these lines.
* The flags are not named done and pass, because a vector of that name would replace the net's.
let half = v(vdd)[0]/2
let last = length(time) - 1
let done_flag = (vecmin(v(done)) lt half) * (v(done)[last] gt half)
echo "done = $&done_flag"
if done_flag
  let pass_flag = v(pass)[last] gt half
  echo "pass = $&pass_flag"
end

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata selftest.dat v(outp) v(outn) v(ctrk) v(cfire) v(cq) v(done) v(pass) v(inj) v(inj2) v(range)
+ v(xdut.xcmp.platep) v(xdut.xcmp.platen) v(xdut.xcmp.q) v(xdut.xcmp.qb)
+ v(xdut.xcmp.arm) v(xdut.xcmp.armb)
.endc
.end
