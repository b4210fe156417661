// ----------------------------------------------------------------------------
// fessa_reset_bench.sv  unknown output bits through and after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module fessa_reset_bench;

    // ========================================================================
    // Settings
    // ========================================================================

    localparam real PERIOD_NS     = 10.0;
    localparam real HALF_NS       = PERIOD_NS / 2;
    localparam real RELEASE_NS    = 1.0;
    localparam real STEP_NS       = 0.5;

    localparam int  RESET_CYCLES  = 3;
    localparam int  IDLE_CYCLES   = 4;
    localparam int  SHOWN_SAMPLES = 10;

    // ========================================================================
    // Macro
    // ========================================================================

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       cs    = 1'b1;
    logic       we    = 1'b0;
    logic [4:0] a     = 5'd0;
    logic [7:0] d     = 8'h00;
    logic [7:0] q;

    fessa_model dut (.*);

    always #(HALF_NS) clk = ~clk;

    // ========================================================================
    // Sampling
    // ========================================================================

    int samples      = 0;
    int unknown_bits = 0;
    int shown        = 0;
    bit sampling     = 1'b0;

    // Sampling starts at the first rising edge, because q may be unknown
    // until the model has evaluated its reset at time zero.
    initial begin
        @(posedge clk);
        sampling = 1'b1;
        while (sampling) begin
            int unknown;

            unknown = 0;
            for (int i = 0; i < 8; i++)
                if (q[i] === 1'bx || q[i] === 1'bz)
                    unknown++;
            if (unknown > 0 && shown < SHOWN_SAMPLES) begin
                $display("unknown at %0.3f ns, rst_n %b, q %b", $realtime, rst_n, q);
                shown++;
            end
            unknown_bits += unknown;
            samples++;
            #(STEP_NS);
        end
    end

    // ========================================================================
    // Stimulus
    // ========================================================================

    // Reads and writes are asked for while rst_n is low, to show that the
    // reset holds every enable off. The release comes while clk is low.
    initial begin
        for (int cycle = 0; cycle < RESET_CYCLES; cycle++) begin
            @(negedge clk);
            we = cycle % 2;
            a  = 5'd7 * cycle + 5'd3;
            d  = 8'h5A ^ cycle;
        end

        @(negedge clk);
        cs = 1'b0;
        we = 1'b0;
        #(RELEASE_NS) rst_n = 1'b1;

        repeat (IDLE_CYCLES) begin
            @(negedge clk);
            a = a + 5'd1;
            d = ~d;
        end

        @(negedge clk);
        sampling = 1'b0;
        #(STEP_NS);

        $display("reset bench, %0d samples of q every %0.1f ns", samples, STEP_NS);
        $display("unknown_bits = %0d", unknown_bits);
        $finish;
    end

endmodule
