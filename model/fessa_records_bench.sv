// ----------------------------------------------------------------------------
// fessa_records_bench.sv  read failures of many model instances
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module fessa_records_bench #(
    parameter real    PERIOD_NS           = 10.0,
    parameter real    CELL_CURRENT_FACTOR = 1.0,
    parameter integer INSTANCES           = 32
);

    logic       clk;
    logic       rst_n;
    logic       cs;
    logic       we;
    logic [4:0] a;
    logic [7:0] d;
    logic [7:0] q [0:INSTANCES-1];

    for (genvar n = 0; n < INSTANCES; n++) begin : macros
        fessa_model #(
            .CELL_CURRENT_FACTOR (CELL_CURRENT_FACTOR),
            .INSTANCE            (n)
        ) macro (
            .clk   (clk),
            .rst_n (rst_n),
            .cs    (cs),
            .we    (we),
            .a     (a),
            .d     (d),
            .q     (q[n])
        );
    end

    // ========================================================================
    // Accesses
    // ========================================================================
    // Inputs change at the falling edge and are latched at the rising one.

    integer bits;
    integer failures;
    real    split_sum_mv;
    integer splits;

    function automatic logic [7:0] checkerboard(input logic [4:0] address, input logic inverse);
        checkerboard = (((address[4:1] + address[0]) % 2 == 0) ^ inverse) ? 8'hff : 8'h00;
    endfunction

    task automatic cycle(input logic select, input logic write, input logic [4:0] address,
                         input logic [7:0] data);
        cs = select;
        we = write;
        a  = address;
        d  = data;
        #(PERIOD_NS / 2) clk = 1'b1;
        #(PERIOD_NS / 2) clk = 1'b0;
    endtask

    task automatic check(input logic [7:0] expected);
        real split_mv;
        for (int n = 0; n < INSTANCES; n++)
            for (int i = 0; i < 8; i++) begin
                bits = bits + 1;
                if (q[n][i] !== expected[i])
                    failures = failures + 1;
            end
        split_mv     = macros[0].macro.sense_split_mv[7];
        split_sum_mv = split_sum_mv + ((split_mv < 0.0) ? -split_mv : split_mv);
        splits       = splits + 1;
    endtask

    initial begin
        clk          = 1'b0;
        rst_n        = 1'b0;
        cs           = 1'b0;
        we           = 1'b0;
        a            = '0;
        d            = '0;
        bits         = 0;
        failures     = 0;
        split_sum_mv = 0.0;
        splits       = 0;

        #(PERIOD_NS) rst_n = 1'b1;

        for (int pass = 0; pass < 2; pass++) begin
            for (int w = 0; w < 32; w++)
                cycle(1'b1, 1'b1, w[4:0], checkerboard(w[4:0], pass[0]));

            // Each read is checked at the end of the low phase that follows
            // it, while the next access's inputs pass the open latches.
            cs = 1'b1;
            we = 1'b0;
            a  = 5'd0;
            #(PERIOD_NS / 2) clk = 1'b1;
            for (int w = 0; w < 32; w++) begin
                #(PERIOD_NS / 2) clk = 1'b0;
                if (w < 31)
                    a = w[4:0] + 5'd1;
                else
                    cs = 1'b0;
                #(PERIOD_NS / 2 - 0.01) check(checkerboard(w[4:0], pass[0]));
                #0.01 clk = 1'b1;
            end
            #(PERIOD_NS / 2) clk = 1'b0;
        end

        $display("period_ns = %0.3f", PERIOD_NS);
        $display("cell_current_factor = %0.4f", CELL_CURRENT_FACTOR);
        $display("sense_split_mv = %0.3f", split_sum_mv / splits);
        $display("bits = %0d", bits);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
