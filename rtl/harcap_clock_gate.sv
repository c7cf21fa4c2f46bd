// harcap clock gate

module harcap_clock_gate (
    input  logic CLK,
    input  logic ENABLE,
    output logic GCLK
);

    logic enable_latched;

    // hold the enable while the clock is high, so the gated clock never glitches
    always_latch begin
        if (!CLK)
            enable_latched = ENABLE;
    end

    assign GCLK = CLK && enable_latched;

endmodule
