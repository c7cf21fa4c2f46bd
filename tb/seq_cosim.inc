* harcap sequencer through d_cosim
* Every bridge delay is set explicitly, because XSPICE adds 1 ns at each bridge and at d_cosim by default.
* The outputs then reach harcap only through their 1 ns edges and the cell output resistance.

* logic inputs
ASEQIN [EN TM RANGE RSTN CLK CQ] [SEQ_EN SEQ_TM SEQ_RANGE SEQ_RSTN SEQ_CLK SEQ_CQ] seq_input
.model seq_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* sequencer
ASEQ [SEQ_EN SEQ_TM SEQ_RANGE SEQ_RSTN SEQ_CLK SEQ_CQ]
+ [SEQ_PD SEQ_RST SEQ_RSTX SEQ_INJ SEQ_CTRK SEQ_CSEL0 SEQ_CSEL1 SEQ_CFIRE SEQ_READY SEQ_DONE SEQ_PASS SEQ_BANK SEQ_INJ2 SEQ_BOOST]
+ seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/harcap_seq_cosim.vvp"] delay=1e-11

* logic outputs
* The initial transient solution has every output low, before d_cosim has run, so harcap
* starts released and the RSTN pulse puts it to sleep. Benches measure after that pulse.
ASEQOUT [SEQ_PD SEQ_RST SEQ_RSTX SEQ_INJ SEQ_CTRK SEQ_CSEL0 SEQ_CSEL1 SEQ_CFIRE SEQ_READY SEQ_DONE SEQ_PASS SEQ_BANK SEQ_INJ2 SEQ_BOOST]
+ [PD_CELL RST_CELL RSTX_CELL INJ_CELL CTRK_CELL CSEL0_CELL CSEL1_CELL CFIRE_CELL READY DONE PASS BANK_CELL INJ2_CELL BOOST_CELL]
+ seq_output
.model seq_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=1n t_fall=1n

* cell output resistance
RSEQPD PD_CELL PD 1k
RSEQRST RST_CELL RST 1k
RSEQRSTX RSTX_CELL RSTX 1k
RSEQINJ INJ_CELL INJ 1k
RSEQCTRK CTRK_CELL CTRK 1k
RSEQCSEL0 CSEL0_CELL CSEL0 1k
RSEQCSEL1 CSEL1_CELL CSEL1 1k
RSEQCFIRE CFIRE_CELL CFIRE 1k
RSEQBANK BANK_CELL BANK 1k
RSEQINJ2 INJ2_CELL INJ2 1k
RSEQBOOST BOOST_CELL BOOST 1k
