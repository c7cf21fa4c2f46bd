supply current asleep, bias source included
.include ../ip/harcap.spice
.include seq_cosim.inc

.include references.inc
.param cload=2p

* sensor at rest: excitation, 3 pF in series, 1 pF to VSS per side
VEX ex_s 0 0
REX ex_s ex 1k
CSERP ex inp 3p
CPINP inp 0 1p
CSERN ex inn 3p
CPINN inn 0 1p

* sequencer inputs: reset pulse and clock, EN held low
VRSTN rstn_s 0 PWL(0 {vdd} 0.5n {vdd} 1.5n 0 10n 0 11n {vdd})
RRSTN rstn_s rstn 1k
VCLK clk_s 0 PULSE(0 {vdd} 25n 2n 2n 23n 50n)
RCLK clk_s clk 1k
VEN en_s 0 0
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

.options reltol=1e-4 abstol=1e-13 vntol=1e-7
.control
set num_threads=1
save i(VDD) v(ibias) v(xdut.ibias_rep) v(pd)
tran 2n 2u 0 5n

* VDD carries harcap and the bias source's output branch, not its reference branch
let idd = -i(VDD)
meas tran idd_sleep avg idd from=1u to=2u
meas tran pin_sleep avg v(ibias) from=1u to=2u
let idd_sleep_ua = idd_sleep*1e6
echo "idd_sleep_ua = $&idd_sleep_ua"
echo "ibias_pin_v = $&pin_sleep"
.endc
.end
