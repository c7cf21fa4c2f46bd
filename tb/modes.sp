mode changes: EN dropped within the reset, then a 1 us sleep and a range change between two active windows
.include ../ip/harcap.spice
.include seq_cosim.inc

.include references.inc
.param cload=2p
* The part wakes first in the other range and changes to the bench's range while asleep.
.param first_range={1-range}

* excitation steps per side for a 0.5 V output step in each window's range, behind the 3 pF / 1 pF / 3 pF divider
.param vexc={0.1*7/3/2}
.param first_step={vexc*(1+first_range)}
.param second_step={vexc*(1+range)}

* sensor: excitation up in the first window and down after the second wake, 3 pF in series, 1 pF to VSS per side
VEXP exp_s 0 PWL(0 0 2u 0 2.005u {first_step} 5u {first_step} 5.005u {first_step-second_step})
REXP exp_s exp 1k
VEXN exn_s 0 PWL(0 0 2u 0 2.005u {-first_step} 5u {-first_step} 5.005u {second_step-first_step})
REXN exn_s exn 1k
CSERP exp inp 3p
CPINP inp 0 1p
CSERN exn inn 3p
CPINN inn 0 1p

* sequencer inputs: reset pulse, clock rising at 25 ns + k 50 ns
* EN and RANGE are taken as synchronous to CLK, so their edges fall 10 ns after a falling CLK edge,
* 15 ns clear of the next rising edge. EN rises at once, falls at 0.21 us in the middle of the
* reset, rises at 0.41 us, sleeps from 2.51 us to 3.51 us and rises for the second window.
* RANGE changes at 3.01 us, in the middle of the sleep.
VRSTN rstn_s 0 PWL(0 {vdd} 0.5n {vdd} 1.5n 0 10n 0 11n {vdd})
RRSTN rstn_s rstn 1k
VCLK clk_s 0 PULSE(0 {vdd} 25n 2n 2n 23n 50n)
RCLK clk_s clk 1k
VEN en_s 0 PWL(0 0 5n {vdd} 210n {vdd} 211n 0 410n 0 411n {vdd} 2510n {vdd} 2511n 0 3510n 0 3511n {vdd})
REN en_s en 1k
VTM tm_s 0 0
RTM tm_s tm 1k
VRANGE range_s 0 PWL(0 {first_range*vdd} 3010n {first_range*vdd} 3011n {range*vdd})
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
save v(outp) v(outn) v(inp) v(inn) v(en) v(pd) v(rst)
tran 2n 7u 0 5n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata modes.dat v(outp) v(outn) v(inp) v(inn) v(en)
.endc
.end
