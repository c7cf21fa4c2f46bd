// harcap clock gate, sky130hd cell

module harcap_clock_gate (
    input  logic CLK,
    input  logic ENABLE,
    output logic GCLK
);

    sky130_fd_sc_hd__dlclkp_1 gate (
        .CLK (CLK),
        .GATE(ENABLE),
        .GCLK(GCLK)
    );

endmodule
