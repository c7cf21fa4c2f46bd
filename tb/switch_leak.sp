switch_leak: open-gate leakage and closed-gate resistance of the reset, bank and parking gates and the injector
.include ../ip/harcap.spice

.include references.inc

* forced levels
.param vb=0.55
.param out_high=1.3 out_low=0.3 vsum=0.8
.param dout=0.01 dvx=0.01
VVB VB_SRC 0 {vb}
RVB VB_SRC VB 100

* replica levels, approximate
.param vbn=0.6 vcn=0.9 vbp=1.0 vcp=0.7

* bias lines from the replica
VBN VBN_SRC 0 {vbn}
RBN VBN_SRC VBN 10k
VCN VCN_SRC 0 {vcn}
RCN VCN_SRC VCN 10k
VBP VBP_SRC 0 {vbp}
RBP VBP_SRC VBP 10k
VCP VCP_SRC 0 {vcp}
RCP VCP_SRC VCP 10k

* replica's bias diode on the gated bias input
XBIASDIODE IBIAS_REP IBIAS_REP 0 0 sky130_fd_pr__nfet_01v8 w=47 l=1 ad=13.63 as=13.63 pd=95.16 ps=95.16

* sequencer lines: reset to 0.45 us, VX gate released one cycle earlier, INJ raised for the second swing
VPD PD_SRC 0 PWL(0 {vdd} 0.45u {vdd} 0.451u 0)
RPD PD_SRC PD 1k
VRST RST_SRC 0 PWL(0 {vdd} 0.45u {vdd} 0.451u 0)
RRST RST_SRC RST 1k
VRSTX RSTX_SRC 0 PWL(0 {vdd} 0.40u {vdd} 0.401u 0)
RRSTX RSTX_SRC RSTX 1k
VINJ INJ_SRC 0 PWL(0 0 2.55u 0 2.551u {vdd})
RINJ INJ_SRC INJ 1k
VINJ2 INJ2_SRC 0 0
RINJ2 INJ2_SRC INJ2 1k
* bank: parked, then switched in, then at the bench's range before the reset ends
VBANK BANK_SRC 0 PWL(0 0 0.2u 0 0.201u {vdd} 0.4u {vdd} 0.401u {range*vdd})
RBANK BANK_SRC BANK 1k

* test currents into the bank plates while parked and while switched in
.param itest=0.5u
IBKP 0 BANKP PWL(0 0 0.05u 0 0.051u {itest} 0.1u {itest} 0.101u {-itest} 0.15u {-itest} 0.151u 0
+ 0.25u 0 0.251u {itest} 0.3u {itest} 0.301u {-itest} 0.35u {-itest} 0.351u 0)
IBKN 0 BANKN PWL(0 0 0.05u 0 0.051u {itest} 0.1u {itest} 0.101u {-itest} 0.15u {-itest} 0.151u 0
+ 0.25u 0 0.251u {itest} 0.3u {itest} 0.301u {-itest} 0.35u {-itest} 0.351u 0)

* forced nodes: offsets across the closed gates, then each swing of the outputs
VOP OUTP_SRC 0 PWL(0 {vrefcm+dout} 0.5u {vrefcm+dout} 0.6u {out_high} 2.5u {out_high} 2.6u {out_low})
ROP OUTP_SRC OUTP 100
VON OUTN_SRC 0 PWL(0 {vrefcm-dout} 0.5u {vrefcm-dout} 0.6u {out_low} 2.5u {out_low} 2.6u {out_high})
RON OUTN_SRC OUTN 100
VSP SUMP_SRC 0 PWL(0 {vrefcm+dout} 0.5u {vrefcm+dout} 0.6u {vsum})
RSP SUMP_SRC SUMP 100
VSN SUMN_SRC 0 PWL(0 {vrefcm-dout} 0.5u {vrefcm-dout} 0.6u {vsum})
RSN SUMN_SRC SUMN 100
VVX VX_SRC 0 PWL(0 {vb+dvx} 0.5u {vb+dvx} 0.6u {vb})
RVX VX_SRC VX 100
VIP INP_SRC 0 {vcmi}
RIP INP_SRC INP 100
VIN INN_SRC 0 {vcmi}
RIN INN_SRC INN 100

* blocks under test
XSW VDD 0 PD RST RSTX VX VB OUTP OUTN SUMP SUMN INP INN VREFCM VCMI VBN VBP VCP VCN
+ IBIAS IBIAS_REP BANK BANKP BANKN BOOST harcap_switch
VBOOST BOOST 0 0
XINJ VDD 0 VTL VTH INJ INJ2 BOTP BOTN BOT2P BOT2N harcap_inject

* range bank of the amplifier, on the forced outputs
XCBP1 BANKP OUTP sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCBP2 BANKP OUTP sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCBN1 BANKN OUTN sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCBN2 BANKN OUTN sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.control
set num_threads=1
save i(vop) i(von) i(vsp) i(vsn) i(vvx) v(outp) v(vrefcm) v(vx) v(vb) v(ibias) v(ibias_rep)
+ v(bankp) v(bankn) v(sump) v(sumn)
tran 2n 4.5u

* measure the closed gates near the end of the reset
let out_drop = v(outp)-v(vrefcm)
let vx_drop = v(vx)-v(vb)
meas tran closed_out_v avg out_drop from=0.30u to=0.40u
meas tran closed_out_i avg i(vop) from=0.30u to=0.40u
meas tran closed_vx_v avg vx_drop from=0.30u to=0.38u
meas tran closed_vx_i avg i(vvx) from=0.30u to=0.38u

* measure the parking switches, then the bank switches, from the drops at both test currents
let park_p = v(bankp)-v(vrefcm)
let park_n = v(bankn)-v(vrefcm)
let bank_p = v(bankp)-v(sump)
let bank_n = v(bankn)-v(sumn)
meas tran park_p_hi avg park_p from=0.08u to=0.10u
meas tran park_p_lo avg park_p from=0.13u to=0.15u
meas tran park_n_hi avg park_n from=0.08u to=0.10u
meas tran park_n_lo avg park_n from=0.13u to=0.15u
meas tran bank_p_hi avg bank_p from=0.28u to=0.30u
meas tran bank_p_lo avg bank_p from=0.33u to=0.35u
meas tran bank_n_hi avg bank_n from=0.28u to=0.30u
meas tran bank_n_lo avg bank_n from=0.33u to=0.35u

* measure the closed bias input gate after power-down is released
let ibias_drop = v(ibias)-v(ibias_rep)
meas tran closed_ibias_v avg ibias_drop from=1.5u to=2.5u

* average each node current late in both swings
meas tran op_a avg i(vop) from=1.5u to=2.5u
meas tran on_a avg i(von) from=1.5u to=2.5u
meas tran sp_a avg i(vsp) from=1.5u to=2.5u
meas tran sn_a avg i(vsn) from=1.5u to=2.5u
meas tran vx_a avg i(vvx) from=1.5u to=2.5u
meas tran op_b avg i(vop) from=3.5u to=4.5u
meas tran on_b avg i(von) from=3.5u to=4.5u
meas tran sp_b avg i(vsp) from=3.5u to=4.5u
meas tran sn_b avg i(vsn) from=3.5u to=4.5u
meas tran vx_b avg i(vvx) from=3.5u to=4.5u

* take the worst magnitude of each node group
let leak_out = abs(op_a)
if abs(op_b) > leak_out
  let leak_out = abs(op_b)
end
if abs(on_a) > leak_out
  let leak_out = abs(on_a)
end
if abs(on_b) > leak_out
  let leak_out = abs(on_b)
end
let leak_sum = abs(sp_a)
if abs(sp_b) > leak_sum
  let leak_sum = abs(sp_b)
end
if abs(sn_a) > leak_sum
  let leak_sum = abs(sn_a)
end
if abs(sn_b) > leak_sum
  let leak_sum = abs(sn_b)
end
let leak_vx = abs(vx_a)
if abs(vx_b) > leak_vx
  let leak_vx = abs(vx_b)
end
* the summing nodes and VX integrate their leakage; the outputs are driven
let leak_hold = leak_sum
if leak_vx > leak_hold
  let leak_hold = leak_vx
end
* report
let leak_hold_na = leak_hold*1e9
let leak_out_na = leak_out*1e9
let leak_sum_na = leak_sum*1e9
let leak_vx_na = leak_vx*1e9
let ron_out_ohm = closed_out_v/abs(closed_out_i)
let ron_vx_kohm = closed_vx_v/abs(closed_vx_i)/1e3
echo "leak_hold_na = $&leak_hold_na"
echo "leak_out_na = $&leak_out_na"
echo "leak_sum_na = $&leak_sum_na"
echo "leak_vx_na = $&leak_vx_na"
echo "ron_out_ohm = $&ron_out_ohm"
echo "ron_vx_kohm = $&ron_vx_kohm"

* take the worse side of each switch pair, over the 1 uA swing of the test current
let swing = 1e-6
let ron_park_kohm = (park_p_hi - park_p_lo)/swing/1e3
if (park_n_hi - park_n_lo)/swing/1e3 > ron_park_kohm
  let ron_park_kohm = (park_n_hi - park_n_lo)/swing/1e3
end
let ron_bank_kohm = (bank_p_hi - bank_p_lo)/swing/1e3
if (bank_n_hi - bank_n_lo)/swing/1e3 > ron_bank_kohm
  let ron_bank_kohm = (bank_n_hi - bank_n_lo)/swing/1e3
end
echo "ron_park_kohm = $&ron_park_kohm"
echo "ron_bank_kohm = $&ron_bank_kohm"
let ibias_drop_mv = closed_ibias_v*1e3
echo "ibias_drop_mv = $&ibias_drop_mv"
.endc
.end
