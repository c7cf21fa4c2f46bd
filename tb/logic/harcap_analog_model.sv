// harcap analog side, behavioural
`timescale 1ns / 1ps

module harcap_analog_model (
    input  logic       PD,
    input  logic       RST,
    input  logic       INJ,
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

    // output of a good part; a test moves these to make one comparison fail
    real inject_target = 1.0;
    real cm_offset = 0.0;
    realtime settle_tau = 100.0;

    // comparator decision delay after CFIRE, ns
    realtime decision_delay = 2.0;

    realtime inject_time;
    logic    injected = 1'b0;
    real     differential_sampled;
    real     cm_sampled;
    int      firings = 0;
    logic    last_answer;

    // differential output: held at zero by the reset, then an exponential toward the injected charge
    function automatic real differential();
        if (PD || RST || !injected)
            return 0.0;
        return inject_target * (1.0 - $exp(-($realtime - inject_time) / settle_tau));
    endfunction

    function automatic real common_mode();
        return vrefcm + cm_offset;
    endfunction

    // follow the injection
    always @(posedge INJ) begin
        inject_time = $realtime;
        injected = 1'b1;
    end

    always @(negedge INJ or posedge PD or posedge RST)
        injected = 1'b0;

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
