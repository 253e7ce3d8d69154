`timescale 1ps / 1fs

module sar_cal_bench;

    localparam real PERIOD = 100000.0;
    localparam real STEP_PS = 500.0;
    localparam real TOLERANCE = 0.2e-3;
    localparam real CYCLE_LIMIT = 16.0;
    localparam real SWEEP_STEP = 0.5e-3;
    localparam real BESIDE = 0.25e-3;
    localparam integer HOLD_CYCLES = 2;
    localparam integer WAIT_CYCLES = 20;

    // reset edges sit 20 ns after a rising edge (CLK high at either duty)
    // or 80 ns after it (CLK low), never on a clock edge
    localparam real HIGH_PHASE = 20000.0;
    localparam real LOW_PHASE = 80000.0;

    // a release just after a rising edge misses that edge in the reset
    // synchroniser, which gives the longest search
    localparam real AFTER_RISE = 1000.0;

    logic       clk;
    logic       rst_n;
    logic       dec;
    logic [5:0] trim;
    logic       done;
    logic       half;
    logic       cmp_en;
    real        if_out;
    real        mismatch;
    real        cmp_mismatch;
    real        high_time;
    integer     duty;

    integer checks;
    integer failures;
    integer searches;
    integer cuts_after_done;
    real    worst_residual;
    real    longest_search;
    real    release_time;
    real    done_time;
    real    sweep_limit;
    logic   started;
    logic   first_pending;
    logic   holding;
    integer index;
    integer point;
    integer duty_index;
    integer offset_index;

    sar_cal search (
        .CLK    (clk),
        .RST_N  (rst_n),
        .DEC    (dec),
        .TRIM   (trim),
        .DONE   (done),
        .HALF   (half),
        .CMP_EN (cmp_en)
    );

    cismix_model #(
`include "slow.svh"
        .STEP_PS (STEP_PS)
    ) model (
        .rf           (0.0),
        .lo           (0.0),
        .mismatch     (mismatch),
        .cmp_mismatch (cmp_mismatch),
        .clk          (clk),
        .rst_n        (rst_n),
        .cmp_en       (cmp_en),
        .half         (half),
        .trim         (trim),
        .if_out       (if_out),
        .dec          (dec)
    );

    // clock edges fall half a model step after the model's updates, so the
    // comparator never samples in the same time step as an update
    initial begin
        clk = 1'b0;
        #(STEP_PS / 2.0);
        forever begin
            clk = 1'b1;
            #(high_time);
            clk = 1'b0;
            #(PERIOD - high_time);
        end
    end

    // checks
    task automatic fail(input string message);
        failures = failures + 1;
        $display("failure: %0s (untrimmed %.2f mV, comparator %.1f mV, CLK %0d %% high)",
                 message, mismatch * 1e3, cmp_mismatch * 1e3, duty);
    endtask

    task automatic check(input logic condition, input string message);
        checks = checks + 1;
        if (condition !== 1'b1)
            fail(message);
    endtask

    // offset at a code with HALF off, and the comparator's threshold
    function automatic real settled(input integer code);
        return model.OFFSET + mismatch + model.LSB * (code - 32);
    endfunction

    function automatic real threshold();
        return model.CMP_OFFSET + cmp_mismatch;
    endfunction

    // untrimmed offset at which the trial of a code reads exactly the threshold
    function automatic real boundary(input integer code);
        return threshold() - model.OFFSET - model.LSB * (code - 32) - model.HALF_STEP;
    endfunction

    task automatic at_phase(input real phase);
        @(posedge clk);
        #(phase);
    endtask

    task automatic set_duty(input integer percent);
        duty = percent;
        high_time = PERIOD * percent / 100.0;
    endtask

    // monitors
    always @(posedge rst_n)
        release_time = $realtime;

    always @(posedge done)
        done_time = $realtime;

    // every output comes from a falling-edge register, so none may move
    // while CLK is high; a CMP_EN edge there would cut a gated clock pulse
    always @(trim or done or half or cmp_en) begin
        if (started && rst_n === 1'b1) begin
            check(clk === 1'b0, $sformatf("outputs changed while CLK was high (TRIM %b DONE %b HALF %b CMP_EN %b)",
                                          trim, done, half, cmp_en));
            if (holding)
                fail($sformatf("outputs moved after DONE (TRIM %b DONE %b HALF %b CMP_EN %b)",
                               trim, done, half, cmp_en));
        end
    end

    always @(posedge clk) begin
        if (first_pending && cmp_en === 1'b1) begin
            first_pending = 1'b0;
            check(trim === 6'b100000, $sformatf("first evaluation at TRIM %b, not 100000", trim));
            check(half === 1'b1, "first evaluation without the half-LSB source");
        end
    end

    // reset and release; the outputs are gated by RST_N, so the registers
    // behind them are read through the hierarchy as well
    task automatic check_reset(input string when);
        check(trim === 6'b100000 && done === 1'b0 && half === 1'b0 && cmp_en === 1'b0,
              $sformatf("TRIM %b DONE %b HALF %b CMP_EN %b %0s", trim, done, half, cmp_en, when));
        check(search.state === search.IDLE && search.code === 6'b100000 && search.trial === 6'b100000
              && search.settling === 2'd0 && search.release_sync === 2'b00,
              $sformatf("state %b code %b trial %b settling %b release_sync %b %0s", search.state, search.code,
                        search.trial, search.settling, search.release_sync, when));
        check(search.half_q === 1'b0 && search.enable_q === 1'b0 && search.done_q === 1'b0,
              $sformatf("half_q %b enable_q %b done_q %b %0s", search.half_q, search.enable_q, search.done_q,
                        when));
    endtask

    task automatic assert_reset(input real phase);
        at_phase(phase);
        rst_n = 1'b0;
        holding = 1'b0;
        #1000;
        check_reset("just after RST_N fell");
    endtask

    task automatic release_reset(input real phase);
        repeat (2) @(posedge clk);
        check_reset("before release");
        at_phase(phase);
        rst_n = 1'b1;
        first_pending = 1'b1;
    endtask

    // final code against the best one of the model's transfer
    task automatic check_code();
        real bound;
        real residual;
        bound = model.LSB / 2.0 + TOLERANCE;
        checks = checks + 1;
        if ($isunknown(trim)) begin
            fail($sformatf("TRIM %b at DONE", trim));
        end else if (settled(0) - threshold() > bound) begin
            if (trim !== 6'd0)
                fail($sformatf("code %0d for an offset above the trim range, not 0", trim));
        end else if (settled(63) - threshold() < -bound) begin
            if (trim !== 6'd63)
                fail($sformatf("code %0d for an offset below the trim range, not 63", trim));
        end else begin
            residual = settled(trim) - threshold();
            if (residual > bound || residual < -bound)
                fail($sformatf("code %0d leaves %.3f mV from the comparator threshold, more than %.3f mV",
                               trim, residual * 1e3, bound * 1e3));
            if (residual < 0.0)
                residual = -residual;
            if (residual > worst_residual)
                worst_residual = residual;
        end
    endtask

    // DONE, the code, then two cycles in which the decision is toggled
    // and the outputs must not move
    task automatic finish_search();
        real cycles;
        integer count;
        count = 0;
        while (done !== 1'b1 && count < WAIT_CYCLES) begin
            @(negedge clk);
            count = count + 1;
        end
        #1000;
        searches = searches + 1;
        checks = checks + 1;
        if (done !== 1'b1) begin
            fail($sformatf("no DONE within %0d cycles", WAIT_CYCLES));
            return;
        end
        cycles = (done_time - release_time) / PERIOD;
        if (cycles > longest_search)
            longest_search = cycles;
        if (cycles > CYCLE_LIMIT)
            fail($sformatf("DONE %.2f cycles after release", cycles));
        check(half === 1'b0, "HALF still on at DONE");
        check(cmp_en === 1'b0, "CMP_EN still on at DONE");
        check_code();

        holding = 1'b1;
        repeat (HOLD_CYCLES) begin
            at_phase(HIGH_PHASE);
            model.dec = !model.dec;
        end
        @(negedge clk);
        #1000;
        check(done === 1'b1, "DONE fell after the search");
        holding = 1'b0;
    endtask

    // cases
    task automatic run_search(input real untrimmed, input real comparator, input real release_phase);
        assert_reset(HIGH_PHASE);
        mismatch = untrimmed;
        cmp_mismatch = comparator;
        release_reset(release_phase);
        finish_search();
    endtask

    // a reset some edges into the search, then a full search at another offset
    task automatic cut_search(input integer edges, input real phase, input real second);
        assert_reset(HIGH_PHASE);
        mismatch = 47.3e-3;
        cmp_mismatch = 0.0;
        release_reset(LOW_PHASE);
        repeat (edges) @(posedge clk);
        #(phase);
        if (done === 1'b1)
            cuts_after_done = cuts_after_done + 1;
        rst_n = 1'b0;
        holding = 1'b0;
        #1000;
        check_reset($sformatf("after a reset %0d edges into the search", edges));
        mismatch = second;
        release_reset(phase);
        finish_search();
    endtask

    // the latch holds a wrong or unknown decision until its first gated edge
    task automatic preset_search(input real untrimmed, input logic unknown);
        logic first;
        assert_reset(HIGH_PHASE);
        mismatch = untrimmed;
        cmp_mismatch = 0.0;
        first = settled(32) + model.HALF_STEP > threshold();
        release_reset(LOW_PHASE);
        #1000;
        model.dec = unknown ? 1'bx : !first;
        finish_search();
    endtask

    initial begin
        checks = 0;
        failures = 0;
        searches = 0;
        cuts_after_done = 0;
        worst_residual = 0.0;
        longest_search = 0.0;
        started = 1'b0;
        first_pending = 1'b0;
        holding = 1'b0;
        mismatch = 0.0;
        cmp_mismatch = 0.0;
        set_duty(60);
        rst_n = 1'b1;
        at_phase(HIGH_PHASE);
        started = 1'b1;

        // 34 LSB and 15 mV reach past both rail codes at either comparator offset
        sweep_limit = 34.0 * model.LSB + 15e-3;

        // untrimmed offset sweep, three comparator offsets, both duty limits
        for (duty_index = 0; duty_index < 2; duty_index = duty_index + 1) begin
            set_duty(duty_index == 0 ? 60 : 40);
            for (offset_index = 0; offset_index < 3; offset_index = offset_index + 1) begin
                for (point = 0; -sweep_limit + point * SWEEP_STEP <= sweep_limit; point = point + 1) begin
                    run_search(-sweep_limit + point * SWEEP_STEP, (offset_index - 1) * 9e-3,
                               point % 2 ? LOW_PHASE : HIGH_PHASE);
                end
            end
        end

        // settled input just beside the threshold at every trial code
        for (duty_index = 0; duty_index < 2; duty_index = duty_index + 1) begin
            set_duty(duty_index == 0 ? 60 : 40);
            for (index = 1; index < 64; index = index + 1) begin
                cmp_mismatch = 0.0;
                run_search(boundary(index) - BESIDE, 0.0, LOW_PHASE);
                run_search(boundary(index) + BESIDE, 0.0, LOW_PHASE);
            end
        end

        // release just after a rising edge
        set_duty(60);
        run_search(-60e-3, 0.0, AFTER_RISE);
        run_search(3.1e-3, 0.0, AFTER_RISE);
        run_search(60e-3, 0.0, AFTER_RISE);

        // reset during the search and just after DONE
        for (index = 1; index <= 16; index = index + 1) begin
            cut_search(index, HIGH_PHASE, -23.4e-3);
            cut_search(index, LOW_PHASE, -23.4e-3);
        end

        // wrong and unknown first decision
        for (duty_index = 0; duty_index < 2; duty_index = duty_index + 1) begin
            set_duty(duty_index == 0 ? 60 : 40);
            run_search(-60e-3, 0.0, LOW_PHASE);
            preset_search(-60e-3, 1'b0);
            preset_search(-60e-3, 1'b1);
            preset_search(60e-3, 1'b0);
            preset_search(60e-3, 1'b1);
        end

        $display("searches = %0d", searches);
        $display("checks = %0d", checks);
        $display("cuts_after_done = %0d", cuts_after_done);
        $display("longest_search_cycles = %.2f", longest_search);
        $display("worst_residual_mv = %.3f", worst_residual * 1e3);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
