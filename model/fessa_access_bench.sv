// ----------------------------------------------------------------------------
// fessa_access_bench.sv  model read of the transistor access check
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module fessa_access_bench;

    logic       clk;
    logic       rst_n;
    logic       cs;
    logic       we;
    logic [4:0] a;
    logic [7:0] d;
    logic [7:0] q;

    fessa_model macro (.*);

    // ========================================================================
    // Stimulus
    // ========================================================================
    // As the transistor read of tools/model.py: reset to 2 ns, ones from word
    // 30 at the 10 ns edge, zeros from word 31 at the 20 ns edge.

    initial begin
        clk   = 1'b0;
        rst_n = 1'b0;
        cs    = 1'b0;
        we    = 1'b0;
        a     = 5'd0;
        d     = 8'h00;

        // cells of the far row, after the model's own power-up x
        #0.001;
        for (int index = 0; index < 8; index++) begin
            macro.storage[15][2 * index]     = 1'b1;
            macro.storage[15][2 * index + 1] = 1'b0;
        end

        #2.049 rst_n = 1'b1;
        #3.95  cs = 1'b1;
               a  = 5'd30;
        #4.0   clk = 1'b1;
        #5.0   clk = 1'b0;
        #1.0   a   = 5'd31;
        #4.0   clk = 1'b1;
        #5.0   clk = 1'b0;
        #5.0   report();
        $finish;
    end

    // ========================================================================
    // Edges
    // ========================================================================

    integer  cycle;
    realtime edge_ns;
    realtime first_sense_ns;
    realtime first_open_ns;
    real     first_split_mv;
    realtime ones_ns  [0:7];
    realtime zeros_ns [0:7];

    initial begin
        cycle          = -1;
        first_sense_ns = 0.0;
        first_open_ns  = 0.0;
        for (int index = 0; index < 8; index++) begin
            ones_ns[index]  = 0.0;
            zeros_ns[index] = 0.0;
        end
    end

    always @(posedge clk) begin
        cycle   = cycle + 1;
        edge_ns = $realtime;
    end

    // sa_en may lead the wordline, so each edge is taken on its own
    always @(posedge macro.sa_en)
        if (cycle == 0 && first_sense_ns == 0.0) begin
            first_sense_ns = $realtime;
            #0.001 first_split_mv = macro.sense_split_mv[7];
        end

    always @(posedge macro.wordline_open)
        if (cycle == 0 && first_open_ns == 0.0)
            first_open_ns = $realtime;

    for (genvar index = 0; index < 8; index++) begin : outputs
        always @(q[index])
            if (cycle == 0 && q[index] === 1'b1 && ones_ns[index] == 0.0)
                ones_ns[index] = $realtime - edge_ns;
            else if (cycle == 1 && q[index] === 1'b0 && zeros_ns[index] == 0.0)
                zeros_ns[index] = $realtime - edge_ns;
    end

    // ========================================================================
    // Report
    // ========================================================================

    task automatic report();
        for (int index = 0; index < 8; index++) begin
            $display("access_ones_%0d_ns = %0.4f", index, ones_ns[index]);
            $display("access_zeros_%0d_ns = %0.4f", index, zeros_ns[index]);
        end
        $display("sense_ns = %0.4f", first_sense_ns - first_open_ns);
        $display("sense_split_mv = %0.2f", first_split_mv);
    endtask

endmodule
