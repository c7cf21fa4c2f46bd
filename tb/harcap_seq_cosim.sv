// harcap sequencer under d_cosim
`timescale 1ns / 1ps

module harcap_seq_cosim (
    input  wire [5:0]  digital_in,
    output wire [13:0] digital_out
);

    wire       CLK, RSTN, EN, TM, RANGE, CQ;
    wire       PD, RST, RSTX, INJ, INJ2, BANK, CTRK, CFIRE, READY, DONE, PASS, BOOST;
    wire [1:0] CSEL;

    // the first net of each d_cosim vector is the most significant bit
    assign {EN, TM, RANGE, RSTN, CLK, CQ} = digital_in;
    assign digital_out = {PD, RST, RSTX, INJ, CTRK, CSEL[0], CSEL[1], CFIRE, READY, DONE, PASS, BANK, INJ2, BOOST};

    harcap_seq sequencer (.*);

endmodule
