// harcap sequencer reset test
`timescale 1ns / 1ps

module harcap_seq_reset_tb;

    localparam realtime Period = 50.0;

    logic       CLK = 1'b0;
    logic       RSTN = 1'bx;
    logic       EN = 1'b0;
    logic       TM = 1'b0;
    logic       RANGE = 1'b0;
    logic       CQ = 1'bx;
    logic       PD, BOOST, RST, RSTX, INJ, INJ2, BANK, CTRK, CFIRE, READY, DONE, PASS;
    logic [1:0] CSEL;

    harcap_seq dut (.*);

    always #(Period / 2) CLK = !CLK;

    // every output bit, named
    localparam int Bits = 14;
    string names[Bits] = '{"PD", "BOOST", "RST", "RSTX", "READY", "BANK", "INJ", "INJ2", "CTRK", "CSEL[1]",
                           "CSEL[0]", "CFIRE", "DONE", "PASS"};
    logic [Bits-1:0] unknown = '0;

    // note each output that is x or z at this moment
    task automatic sample(input string where);
        logic [Bits-1:0] outputs;
        outputs = {PD, BOOST, RST, RSTX, READY, BANK, INJ, INJ2, CTRK, CSEL, CFIRE, DONE, PASS};
        for (int bit_index = 0; bit_index < Bits; bit_index++) begin
            if (outputs[Bits - 1 - bit_index] !== 1'b0 && outputs[Bits - 1 - bit_index] !== 1'b1) begin
                if (!unknown[bit_index])
                    $display("reset test: %s unknown %s", names[bit_index], where);
                unknown[bit_index] = 1'b1;
            end
        end
    endtask

    initial begin
        int total;

        // assert RSTN before any clock edge, with CQ still undefined
        $display("reset test: RSTN asserted");
        #7 RSTN = 1'b0;
        #1 sample("as RSTN falls");
        #(3 * Period) sample("within the reset");

        $display("reset test: RSTN released, asleep");
        RSTN = 1'b1;
        repeat (10) begin
            @(negedge CLK);
            sample("asleep after the reset");
        end

        // wake without tester mode while CQ stays undefined
        $display("reset test: wake-up with CQ undefined");
        EN = 1'b1;
        repeat (70) begin
            @(negedge CLK);
            sample("awake after the reset");
        end

        $display("reset test: asleep again");
        EN = 1'b0;
        repeat (10) begin
            @(negedge CLK);
            sample("asleep again");
        end

        // wake in range 1, so the bank is taken and held asleep
        $display("reset test: wake-up in range 1 with CQ undefined");
        RANGE = 1'b1;
        EN = 1'b1;
        repeat (70) begin
            @(negedge CLK);
            sample("awake in range 1");
        end
        EN = 1'b0;
        repeat (10) begin
            @(negedge CLK);
            sample("asleep after range 1");
        end

        total = 0;
        foreach (unknown[bit_index])
            total += unknown[bit_index];
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
