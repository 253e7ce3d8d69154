`timescale 1ps / 1fs

module cismix_model #(
    parameter real GM         = 5.9e-3,   // pair, differential current over RF pin voltage (S)
    parameter real G3         = 0.0,      // pair, cubic coefficient (A/V^3)
    parameter real ETA        = 0.80,     // switching efficiency of the quad
    parameter real RL         = 8.4e3,    // fold and load, differential (ohm)
    parameter real TAU        = 24e-9,    // output pole (s)
    parameter real FOLD       = 180e-6,   // fold current of one side (A)
    parameter real SWING      = 0.6,      // differential IF swing at the cascode headroom (V)
    parameter real OFFSET     = 0.0,      // IF offset at code 100000, HALF off (V)
    parameter real LSB        = 4.0e-3,   // IF offset step of one code (V)
    parameter real HALF_STEP  = 2.0e-3,   // IF offset step of the half-LSB source (V)
    parameter real CMP_OFFSET = 0.0,      // comparator input offset (V)
    parameter real LO_HZ      = 2.45e9,
    parameter real STEP_PS    = 10.0
) (
    input  real        rf,            // differential RF at the pins (V)
    input  real        lo,            // differential LO (V)
    input  real        mismatch,      // untrimmed IF offset of one sample (V)
    input  real        cmp_mismatch,  // comparator offset of one sample (V)
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_en,
    input  logic       half,
    input  logic [5:0] trim,
    output real        if_out,        // IFP - IFN (V)
    output logic       dec
);

    localparam real STEP = STEP_PS * 1e-12;
    localparam integer LO_SAMPLES = (1.0 / (LO_HZ * STEP) < 1.0) ? 1 : $rtoi(1.0 / (LO_HZ * STEP) + 0.5);

    real pair_current;
    real quad_current;
    real cascode_current;
    real offset;
    real target;
    real history [0:LO_SAMPLES - 1];
    real history_sum;
    integer slot;

    function automatic real clip(input real value, input real limit);
        if (value > limit)
            return limit;
        if (value < -limit)
            return -limit;
        return value;
    endfunction

    function automatic real commutation(input real value);
        if (value > 0.0)
            return 1.0;
        if (value < 0.0)
            return -1.0;
        return 0.0;
    endfunction

    initial begin
        for (slot = 0; slot < LO_SAMPLES; slot = slot + 1)
            history[slot] = 0.0;
        slot = 0;
        history_sum = 0.0;
        if_out = OFFSET;
    end

    // the pair's transfer, commuted by the LO's sign
    always #(STEP_PS) begin
        pair_current = GM * rf - G3 * rf * rf * rf;
        quad_current = ETA * commutation(lo) * pair_current;

        // the fold nodes take the LO-rate current, so the cascodes carry
        // the mean over one LO period, clipped where one side's fold
        // current runs out
        history_sum = history_sum - history[slot] + quad_current;
        history[slot] = quad_current;
        slot = (slot + 1) % LO_SAMPLES;
        cascode_current = clip(history_sum / LO_SAMPLES, 2.0 * FOLD);

        // trim code and half-LSB source act at the fold nodes
        offset = OFFSET + mismatch + LSB * ($itor(trim) - 32.0) + (half ? HALF_STEP : 0.0);

        // load and output pole, clipped at the cascode headroom
        target = RL * cascode_current + offset;
        if_out = clip(if_out + (target - if_out) * (1.0 - $exp(-STEP / TAU)), SWING);
    end

    // StrongARM and its SR latch, cleared by reset
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            dec <= 1'b0;
        else if (cmp_en)
            dec <= (if_out > CMP_OFFSET + cmp_mismatch);
    end

endmodule
