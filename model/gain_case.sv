`timescale 1ps / 1fs

module gain_case;

    localparam real PI = 3.141592653589793;
    localparam real RF_HZ = 2.452e9;
    localparam real LO_HZ = 2.45e9;
    localparam real LO_V = 0.63;
    localparam real STEP_PS = 1e12 / (LO_HZ * 40.0);

    real rf_v;
    real rf;
    real lo;
    real if_out;
    real seconds;
    logic dec;
    integer output_file;
    string output_name;

    cismix_model #(
`include "model_parameters.svh"
        .STEP_PS (STEP_PS)
    ) dut (
        .rf           (rf),
        .lo           (lo),
        .mismatch     (0.0),
        .cmp_mismatch (0.0),
        .clk          (1'b0),
        .rst_n        (1'b0),
        .cmp_en       (1'b0),
        .half         (1'b0),
        .trim         (6'b100000),
        .if_out       (if_out),
        .dec          (dec)
    );

    // rf_v is the peak differential voltage at the pins
    initial begin
        if (!$value$plusargs("rf_v=%f", rf_v) || !$value$plusargs("out=%s", output_name)) begin
            $display("error: gain_case needs +rf_v=VOLTS and +out=FILE");
            $finish(1);
        end
        output_file = $fopen(output_name, "w");
        if (output_file == 0) begin
            $display("error: cannot write %0s", output_name);
            $finish(1);
        end
        rf = 0.0;
        lo = 0.0;
    end

    always #(STEP_PS) begin
        seconds = $realtime * 1e-12;
        rf = rf_v * $sin(2.0 * PI * RF_HZ * seconds);
        lo = LO_V * $sin(2.0 * PI * LO_HZ * seconds);
    end

    // the window of the transistor gain case, every 100 ps
    initial begin
        #500000;
        repeat (5001) begin
            $fdisplay(output_file, "%.6e %.9e", $realtime * 1e-12, if_out);
            #100;
        end
        $fclose(output_file);
        $finish(0);
    end

endmodule
