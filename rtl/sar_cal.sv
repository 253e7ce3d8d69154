module sar_cal (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       DEC,
    output logic [5:0] TRIM,
    output logic       DONE,
    output logic       HALF,
    output logic       CMP_EN
);

    typedef enum logic [1:0] {
        IDLE,
        ARM,
        SEARCH,
        LOCKED
    } state_type;

    state_type  state;
    logic [1:0] release_sync;
    logic       released;
    logic [5:0] code;
    logic [5:0] trial;
    logic [1:0] settling;
    logic       half_q;
    logic       enable_q;
    logic       done_q;

    // reset synchroniser
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign released = release_sync[1];

    // The search runs on falling edges, so the comparator decision of the
    // preceding high phase is taken and CMP_EN only changes while CLK is low.
    // ARM spends one cycle with HALF on before the first evaluation, so the
    // half-LSB step has settled when code 100000 is compared.
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state    <= IDLE;
            code     <= 6'b100000;
            trial    <= 6'b100000;
            settling <= 2'd0;
            half_q   <= 1'b0;
            enable_q <= 1'b0;
            done_q   <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (released) begin
                        state  <= ARM;
                        half_q <= 1'b1;
                    end
                end

                ARM: begin
                    state    <= SEARCH;
                    enable_q <= 1'b1;
                end

                SEARCH: begin
                    // Every trial after the first waits one extra cycle, and
                    // the 16-unit trial of bit 4 two, because the 40 ns low
                    // phase is under two time constants of the IF pole. The
                    // decisions of those cycles are dropped.
                    if (settling != 2'd0) begin
                        settling <= settling - 2'd1;
                    end else begin
                        code     <= (DEC ? code & ~trial : code) | (trial >> 1);
                        trial    <= trial >> 1;
                        settling <= trial[5] ? 2'd2 : 2'd1;
                        if (trial[0]) begin
                            state    <= LOCKED;
                            half_q   <= 1'b0;
                            enable_q <= 1'b0;
                            done_q   <= 1'b1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

    // Hold the reset values on the outputs while RST_N is low. A simulator
    // only runs the asynchronous reset on a falling edge, so a reset that is
    // already low at time zero would otherwise leave the outputs at their
    // power-up values until the first clock edge.
    assign TRIM   = RST_N ? code : 6'b100000;
    assign HALF   = RST_N & half_q;
    assign CMP_EN = RST_N & enable_q;
    assign DONE   = RST_N & done_q;

endmodule
