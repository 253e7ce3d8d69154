module sar_cal_cosim (
    input  wire [2:0] in,   // {CLK, RST_N, DEC}
    output wire [8:0] out   // {~TRIM[5], TRIM[4:0], DONE, HALF, CMP_EN}
);

    wire [5:0] trim;
    wire       done;
    wire       half;
    wire       cmp_en;

    sar_cal search (
        .CLK    (in[2]),
        .RST_N  (in[1]),
        .DEC    (in[0]),
        .TRIM   (trim),
        .DONE   (done),
        .HALF   (half),
        .CMP_EN (cmp_en)
    );

    // d_cosim holds every output at zero through the operating point and
    // evaluates the model only at the first time step, so TRIM[5] leaves
    // inverted and the netlist inverts it back. Zero on every bit is then
    // the reset state.
    assign out = {~trim[5], trim[4:0], done, half, cmp_en};

endmodule
