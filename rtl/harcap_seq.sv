// harcap sequencer

module harcap_seq (
    input  logic       CLK,
    input  logic       RSTN,
    input  logic       EN,
    input  logic       TM,
    input  logic       RANGE,
    input  logic       CQ,
    output logic       PD,
    output logic       BOOST,
    output logic       RST,
    output logic       RSTX,
    output logic       INJ,
    output logic       INJ2,
    output logic       BANK,
    output logic       CTRK,
    output logic [1:0] CSEL,
    output logic       CFIRE,
    output logic       READY,
    output logic       DONE,
    output logic       PASS
);

    // Counts of cycles from the release of power-down
    localparam int ResetCycles  = 8;
    localparam int BoostCycles  = 3;
    localparam int InjectAt     = ResetCycles + 1;
    localparam int SettleCycles = 20;
    localparam int CompareAt    = InjectAt + SettleCycles;
    localparam int CompareCycles = 8;    // a power of two, so the slot decode below wraps
    localparam int TrackCycles  = 6;
    localparam int CmTrackCycles = 4;
    localparam int DoneAt       = CompareAt + 4 * CompareCycles;

    // Range 1 compares the output of C_T alone in the window of the first comparison, then
    // returns the count to InjectAt and runs the range-0 sequence again with C_T2 injected.
    localparam int FirstStepFireAt = CompareAt + CompareCycles - 1;

    // Order of the comparisons and the answers of a good part, last comparison first
    // The order is differential against 0.95 V, CM against THCL, CM against THCH, differential
    // against 1.05 V. Each answer differs from the one before, and the dummy comparison leaves CQ
    // high, so a comparator that stops deciding fails the test.
    localparam logic [7:0] Order    = {2'd1, 2'd3, 2'd2, 2'd0};
    localparam logic [3:0] Expected = 4'b1010;

    // Dummy comparison early in the reset, in tester mode only. It fires at PrimeAt + 2, four
    // cycles before RSTX falls.
    localparam int PrimeAt = 1;

    // A good part reads C_T alone below 0.95 V in range 1. This answer repeats the dummy's high
    // CQ, because every differential comparison of 0.5 V answers high; the next one answers low.
    localparam logic FirstStepExpected = 1'b1;

    logic [1:0] en_sync;
    logic [1:0] tm_sync;
    logic [1:0] range_sync;
    logic       awake;
    logic       at_rest;
    logic       gated_clk;

    logic [5:0] count;
    logic [5:0] count_next;
    logic       tester;
    logic       testing;
    logic       pass_run;
    logic       first_step_ends;

    // synchronise EN
    // Only the first stage runs on the free-running clock, so that flip-flop and the clock gate
    // are all that toggle while asleep. Its output enables the gate and has until the next rising
    // edge to settle, when the gate's latch closes.
    always_ff @(posedge CLK or negedge RSTN) begin
        if (!RSTN)
            en_sync[0] <= 1'b0;
        else
            en_sync[0] <= EN;
    end

    always_ff @(posedge gated_clk or negedge RSTN) begin
        if (!RSTN) begin
            en_sync[1] <= 1'b0;
            tm_sync    <= '0;
            range_sync <= '0;
        end else begin
            en_sync[1] <= en_sync[0];
            tm_sync    <= {tm_sync[0], TM};
            range_sync <= {range_sync[0], RANGE};
        end
    end

    assign awake = en_sync[1];

    // TM is taken at the edge where the count becomes 1, and the dummy comparison starts at that
    // same edge, so the test is driven from the synchroniser there, ahead of the registered copy.
    assign testing = !PD && count == '0 ? tm_sync[1] : tester;

    // stop the clock while asleep
    // The gate stays open until every register but the TM and RANGE synchronisers and BANK
    // holds its sleep value, so any state reached without RSTN returns to sleep while EN is low.
    assign at_rest = PD && !BOOST && RST && RSTX && !READY && !INJ && !INJ2 && !CTRK && CSEL == 2'd0 && !CFIRE
        && !DONE && !PASS && count == '0 && !tester && !pass_run;

    harcap_clock_gate clock_gate (
        .CLK   (CLK),
        .ENABLE(en_sync[0] || awake || !at_rest),
        .GCLK  (gated_clk)
    );

    // count cycles from the release of power-down, saturating when the test is done
    assign first_step_ends = tester && BANK && !INJ2 && count == 6'(FirstStepFireAt);

    always_comb begin
        if (PD)
            count_next = '0;
        else if (first_step_ends)
            count_next = 6'(InjectAt);
        else if (count == 6'(DoneAt))
            count_next = count;
        else
            count_next = count + 6'd1;
    end

    // count windows and the comparison in progress
    function automatic logic in_window(input logic [5:0] value, input int first, input int last);
        return value >= 6'(first) && value <= 6'(last);
    endfunction

    function automatic logic [1:0] step(input logic [5:0] value);
        if (value < 6'(CompareAt + CompareCycles))
            return 2'd0;
        else if (value < 6'(CompareAt + 2 * CompareCycles))
            return 2'd1;
        else if (value < 6'(CompareAt + 3 * CompareCycles))
            return 2'd2;
        else
            return 2'd3;
    endfunction

    function automatic logic [2:0] slot(input logic [5:0] value);
        return 3'(value - 6'(CompareAt));
    endfunction

    // A differential comparison tracks for six cycles, switches over for one and fires for one.
    // A common-mode comparison (CSEL[1] high) tracks for four and holds for three, as its P plate
    // joins OUTP only in the hold. The plates disturb the output by up to 50 mV as they join it,
    // and a two-cycle track left the differential output 10 to 15 mV short of its settled value.
    // CQ is read at the edge that ends the firing cycle.
    function automatic logic fires(input logic [5:0] value);
        return value >= 6'(CompareAt) && value < 6'(DoneAt) && slot(value) == 3'(CompareCycles - 1);
    endfunction

    function automatic logic tracks(input logic [5:0] value);
        return in_window(value, InjectAt, DoneAt - 1)
            && (value < 6'(CompareAt) || slot(value) < 3'(Order[2 * step(value) + 1] ? CmTrackCycles : TrackCycles));
    endfunction

    // wake sequence and tester mode
    always_ff @(posedge gated_clk or negedge RSTN) begin
        if (!RSTN) begin
            PD       <= 1'b1;
            BOOST    <= 1'b0;
            RST      <= 1'b1;
            RSTX     <= 1'b1;
            READY    <= 1'b0;
            INJ      <= 1'b0;
            INJ2     <= 1'b0;
            BANK     <= 1'b0;
            CTRK     <= 1'b0;
            CSEL     <= 2'd0;
            CFIRE    <= 1'b0;
            DONE     <= 1'b0;
            PASS     <= 1'b0;
            count    <= '0;
            tester   <= 1'b0;
            pass_run <= 1'b0;
        end else if (!awake) begin
            PD       <= 1'b1;
            BOOST    <= 1'b0;
            RST      <= 1'b1;
            RSTX     <= 1'b1;
            READY    <= 1'b0;
            INJ      <= 1'b0;
            INJ2     <= 1'b0;
            CTRK     <= 1'b0;
            CSEL     <= 2'd0;
            CFIRE    <= 1'b0;
            DONE     <= 1'b0;
            PASS     <= 1'b0;
            count    <= '0;
            tester   <= 1'b0;
            pass_run <= 1'b0;
        end else begin
            PD     <= 1'b0;
            BOOST  <= count_next < 6'(BoostCycles);
            RSTX   <= count_next < 6'(ResetCycles - 1);
            RST    <= count_next < 6'(ResetCycles);
            READY  <= count_next >= 6'(ResetCycles);
            count  <= count_next;

            // Take TM once, one cycle after power-down is released, when both of its synchroniser
            // stages have been clocked since the wake-up. A TM that changes later in the window
            // waits for the next wake-up.
            if (PD)
                pass_run <= 1'b1;
            // RANGE is taken the same way, within the reset, so the bank never moves charge
            // while the amplifier is released.
            if (count_next == 6'd1) begin
                tester <= tm_sync[1];
                BANK   <= range_sync[1];
            end

            // Drive the test. The comparator fires once early in the reset, so its latches are
            // defined before the first comparison.
            if (testing) begin
                INJ   <= count_next >= 6'(InjectAt);
                INJ2  <= INJ2 || first_step_ends;
                CTRK  <= tracks(count_next) || count_next == 6'(PrimeAt);
                CFIRE <= fires(count_next) || count_next == 6'(PrimeAt + 2);
                CSEL  <= count_next >= 6'(CompareAt) ? Order[{step(count_next), 1'b0} +: 2] : 2'd0;
            end

            // Read each answer as its firing cycle ends
            if (first_step_ends) begin
                pass_run <= pass_run && CQ == FirstStepExpected;
            end else if (tester && fires(count)) begin
                pass_run <= pass_run && CQ == Expected[step(count)];
                if (count_next == 6'(DoneAt)) begin
                    DONE <= 1'b1;
                    PASS <= pass_run && CQ == Expected[step(count)];
                end
            end
        end
    end

endmodule
