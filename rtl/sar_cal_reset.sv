`timescale 1ns / 1ps

module sar_cal_reset;

    localparam integer CASES = 6;
    localparam real RESET_FALL = 25.0;
    localparam real INPUTS_KNOWN = 290.0;
    localparam real RESET_RISE = 335.0;
    localparam real RUN_END = 3000.0;

    // case     CLK under reset   DEC under reset
    // 0        x                 known
    // 1        0                 known
    // 2        known             x
    // 3        known             0
    // 4        x                 x
    // 5        0                 0
    localparam logic [CASES - 1:0] HOLD_CLK = 6'b110011;
    localparam logic [CASES - 1:0] HOLD_DEC = 6'b111100;
    localparam logic [CASES - 1:0] UNKNOWN = 6'b010101;

    logic   clock;
    logic   rst_n;
    wire    pattern;
    logic   holding;
    logic   sampling;
    integer unknown_outputs;
    logic [CASES - 1:0] finished;

    integer found [0:CASES - 1];

    // 10 MHz, edges on multiples of 50 ns, away from every reset edge
    initial begin
        clock = 1'b0;
        forever #50 clock = !clock;
    end

    // known decisions after release
    logic [6:0] lfsr;

    initial lfsr = 7'h5a;

    always @(negedge clock)
        lfsr = {lfsr[5:0], lfsr[6] ^ lfsr[5]};

    assign pattern = lfsr[0];

    initial begin
        holding = 1'b1;
        sampling = 1'b0;
        rst_n = 1'b1;
        #(RESET_FALL) rst_n = 1'b0;
        #5 sampling = 1'b1;
        #(INPUTS_KNOWN - RESET_FALL - 5.0) holding = 1'b0;
        #(RESET_RISE - INPUTS_KNOWN) rst_n = 1'b1;
    end

    genvar k;
    generate
        for (k = 0; k < CASES; k = k + 1) begin : cases
            logic       clk;
            logic       dec;
            logic [5:0] trim;
            logic       done;
            logic       half;
            logic       cmp_en;

            assign clk = (holding && HOLD_CLK[k]) ? (UNKNOWN[k] ? 1'bx : 1'b0) : clock;
            assign finished[k] = done;
            assign dec = (holding && HOLD_DEC[k]) ? (UNKNOWN[k] ? 1'bx : 1'b0) : pattern;

            sar_cal dut (
                .CLK    (clk),
                .RST_N  (rst_n),
                .DEC    (dec),
                .TRIM   (trim),
                .DONE   (done),
                .HALF   (half),
                .CMP_EN (cmp_en)
            );

            // the output gating shows reset values whatever the registers
            // hold, so the registers are read through the hierarchy as well
            logic [11:0] seen;

            task automatic look(input integer slot, input string name, input logic unknown);
                if (unknown && !seen[slot]) begin
                    seen[slot] = 1'b1;
                    found[k] = found[k] + 1;
                    $display("unknown: case %0d, %0s at %0.0f ns", k, name, $realtime);
                end
            endtask

            initial begin
                seen = '0;
                found[k] = 0;
                #7;
                forever begin
                    if (sampling) begin
                        look(0, "TRIM", $isunknown(trim));
                        look(1, "DONE", $isunknown(done));
                        look(2, "HALF", $isunknown(half));
                        look(3, "CMP_EN", $isunknown(cmp_en));
                        look(4, "state", $isunknown(dut.state));
                        look(5, "code", $isunknown(dut.code));
                        look(6, "trial", $isunknown(dut.trial));
                        look(7, "settling", $isunknown(dut.settling));
                        look(8, "release_sync", $isunknown(dut.release_sync));
                        look(9, "half_q", $isunknown(dut.half_q));
                        look(10, "enable_q", $isunknown(dut.enable_q));
                        look(11, "done_q", $isunknown(dut.done_q));
                    end
                    #10;
                end
            end
        end
    endgenerate

    initial begin
        #(RUN_END);
        unknown_outputs = 0;
        for (integer index = 0; index < CASES; index = index + 1)
            unknown_outputs = unknown_outputs + found[index];
        $display("cases = %0d", CASES);
        $display("finished = %0d", $countones(finished));
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
