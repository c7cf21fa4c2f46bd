sequencer supply current asleep, routed netlist on the cell library's transistors
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include harcap_seq_cells.spice

* raise EN after the reset with awake=1, for the current awake
.param awake=0
.param cload=5f
.param range=0

* supply
VDD vdd 0 {vdd}

* sequencer inputs: reset pulse, then EN and TM low, with the 20 MHz clock running
VRSTN rstn_s 0 PWL(0 {vdd} 5n {vdd} 7n 0 100n 0 102n {vdd})
RRSTN rstn_s rstn 1k
VCLK clk_s 0 PULSE(0 {vdd} 25n 2n 2n 23n 50n)
RCLK clk_s clk 1k
VEN en_s 0 PWL(0 0 200n 0 202n {awake*vdd})
REN en_s en 1k
VTM tm_s 0 0
RTM tm_s tm 1k
VRANGE range_s 0 {range*vdd}
RRANGE range_s range 1k
VCQ cq_s 0 0
RCQ cq_s cq 1k

XSEQ vdd 0 clk rstn en tm range cq pd rst rstx inj inj2 bank ctrk csel0 csel1 cfire ready done pass boost harcap_seq_cells

* output loads, the gates' inputs and their wires
CPD pd 0 {cload}
CRST rst 0 {cload}
CRSTX rstx 0 {cload}
CINJ inj 0 {cload}
CINJ2 inj2 0 {cload}
CBANK bank 0 {cload}
CCTRK ctrk 0 {cload}
CCSEL0 csel0 0 {cload}
CCSEL1 csel1 0 {cload}
CCFIRE cfire 0 {cload}
CREADY ready 0 {cload}
CDONE done 0 {cload}
CPASS pass 0 {cload}
CBOOST boost 0 {cload}

.options reltol=1e-4 abstol=1e-13 vntol=1e-7
.control
set num_threads=1
save i(VDD) v(pd) v(ready) v(done)
tran 1n 5u 0 2n

* average over 20 whole clock cycles, long after the reset and any wake-up
let idd = -i(VDD)
meas tran idd_avg avg idd from=4u to=5u
meas tran pd_end find v(pd) at=5u
let idd_ua = idd_avg*1e6
echo "idd_ua = $&idd_ua"
echo "pd_v = $&pd_end"
.endc
.end
