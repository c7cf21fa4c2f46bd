// harcap analog side, behavioural
`timescale 1ns / 1ps

module harcap_analog_model (
    input  logic       PD,
    input  logic       RST,
    input  logic       INJ,
    input  logic       INJ2,
    input  logic       BANK,
    input  logic       CTRK,
    input  logic [1:0] CSEL,
    input  logic       CFIRE,
    output logic       CQ
);

    // bench levels, volts
    real vrefcm = 0.80;
    real threshold_low = 0.95;
    real threshold_high = 1.05;
    real threshold_cm_low = 0.76;
    real threshold_cm_high = 0.84;

    // output steps of a good part at gain 5; a test moves these to make one comparison fail
    real test_step = 1.0;
    real test_step2 = 1.0;
    real cm_offset = 0.0;
    realtime settle_tau = 100.0;

    // C_B of 0.6 pF beside C_F of 0.6 pF halves the gain
    real bank_gain = 0.5;

    // faults of the bank switch
    logic bank_stuck_off = 1'b0;
    logic bank_stuck_on = 1'b0;

    // comparator decision delay after CFIRE, ns
    realtime decision_delay = 2.0;

    // widest differential output, volts
    real swing = 1.3;

    realtime inject_time;
    realtime inject2_time;
    logic    injected = 1'b0;
    logic    injected2 = 1'b0;
    real     differential_sampled;
    real     cm_sampled;
    int      firings = 0;
    int      bank_moves_released = 0;
    logic    last_answer;

    function automatic logic bank_on();
        return bank_stuck_on || (BANK === 1'b1 && !bank_stuck_off);
    endfunction

    function automatic real settled(input realtime since);
        return 1.0 - $exp(-($realtime - since) / settle_tau);
    endfunction

    // differential output: held at zero by the reset, then one exponential for each injection
    function automatic real differential();
        real value;
        if (PD || RST)
            return 0.0;
        value = 0.0;
        if (injected)
            value += test_step * settled(inject_time);
        if (injected2)
            value += test_step2 * settled(inject2_time);
        if (bank_on())
            value *= bank_gain;
        if (value > swing)
            value = swing;
        return value;
    endfunction

    function automatic real common_mode();
        return vrefcm + cm_offset;
    endfunction

    // follow the injections
    always @(posedge INJ) begin
        inject_time = $realtime;
        injected = 1'b1;
    end

    always @(negedge INJ or posedge PD or posedge RST)
        injected = 1'b0;

    always @(posedge INJ2) begin
        inject2_time = $realtime;
        injected2 = 1'b1;
    end

    always @(negedge INJ2 or posedge PD or posedge RST)
        injected2 = 1'b0;

    // count bank switchings while the amplifier is released, each of which moves charge
    always @(BANK)
        if (PD === 1'b0 && RST === 1'b0)
            bank_moves_released++;

    // sample the outputs as tracking ends
    always @(negedge CTRK) begin
        differential_sampled = differential();
        cm_sampled = common_mode();
    end

    // CQ is high below the differential threshold or above the common-mode one
    function automatic logic decide(input logic [1:0] select);
        case (select)
            2'd0: return differential_sampled < threshold_low;
            2'd1: return differential_sampled < threshold_high;
            2'd2: return cm_sampled > threshold_cm_low;
            2'd3: return cm_sampled > threshold_cm_high;
            default: return 1'bx;
        endcase
    endfunction

    // fire the latch, which holds its answer until the next firing
    initial CQ = 1'bx;

    always @(posedge CFIRE) begin
        last_answer = decide(CSEL);
        firings++;
        #(decision_delay) CQ = last_answer;
    end

    // lose the latch state in power-down, so no answer is carried over a sleep
    always @(posedge PD)
        CQ = 1'bx;

endmodule
