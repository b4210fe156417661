// ----------------------------------------------------------------------------
// fessa_model.sv  timed real-number model of the fessa macro
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module fessa_model #(
    parameter real    CELL_CURRENT_FACTOR = 1.0,
    parameter integer INSTANCE            = 0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cs,
    input  logic       we,
    input  logic [4:0] a,
    input  logic [7:0] d,
    output logic [7:0] q
);

    `include "fessa_model_parameters.svh"

    // ========================================================================
    // Delay chain
    // ========================================================================
    // Each tap is clk delayed on its rising edge and reset after clk falls.
    // The delays are inertial, so a clock high time shorter than a tap's
    // delay never raises that tap, as in the chain's reset stages.

    logic wl_open_tap;
    logic wl_close_tap;
    logic sae_open_tap;
    logic sae_close_tap;
    logic wl_pulse;
    logic split_tap;
    logic amp_start;
    logic sae_pulse;
    logic amp_end;
    logic pre_n;

    assign #(WL_PULSE_RISE_NS,  CHAIN_RESET_NS) wl_open_tap   = clk;
    assign #(WL_PULSE_FALL_NS,  CHAIN_RESET_NS) wl_close_tap  = clk;
    assign #(SPLIT_TAP_RISE_NS, CHAIN_RESET_NS) split_tap     = clk;
    assign #(AMP_START_RISE_NS, CHAIN_RESET_NS) amp_start     = clk;
    assign #(SAE_PULSE_RISE_NS, CHAIN_RESET_NS) sae_open_tap  = clk;
    assign #(SAE_PULSE_FALL_NS, CHAIN_RESET_NS) sae_close_tap = clk;
    assign #(AMP_END_RISE_NS,   CHAIN_RESET_NS) amp_end       = clk;
    assign #(PRE_N_RISE_NS,     PRE_N_FALL_NS)  pre_n         = clk;

    assign wl_pulse  = wl_open_tap  & ~wl_close_tap;
    assign sae_pulse = sae_open_tap & ~sae_close_tap;

    // ========================================================================
    // Control logic
    // ========================================================================

    logic [3:0] row;
    logic       col;
    logic       col_n;
    logic [7:0] wdata;
    logic       wl_enable;
    logic       wd_enable;
    logic       amp_enable;
    logic       sa_enable;

    fessa_ctrl control (
        .clk       (clk),
        .rst_n     (rst_n),
        .cs        (cs),
        .we        (we),
        .a         (a),
        .d         (d),
        .wl_pulse  (wl_pulse),
        .split_tap (split_tap),
        .amp_start (amp_start),
        .sae_pulse (sae_pulse),
        .amp_end   (amp_end),
        .row       (row),
        .col       (col),
        .col_n     (col_n),
        .wdata     (wdata),
        .wl_en     (wl_enable),
        .wd_en     (wd_enable),
        .amp_en    (amp_enable),
        .sa_en     (sa_enable)
    );

    // gate and buffer delays into the analog loads
    logic wl_en;
    logic wd_en;
    logic amp_en;
    logic sa_en;

    assign #(WL_EN_RISE_NS,  WL_EN_FALL_NS)  wl_en  = wl_enable;
    assign #(WD_EN_RISE_NS,  WD_EN_FALL_NS)  wd_en  = wd_enable;
    assign #(AMP_EN_RISE_NS, AMP_EN_FALL_NS) amp_en = amp_enable;
    assign #(SA_EN_RISE_NS,  SA_EN_FALL_NS)  sa_en  = sa_enable;

    // ========================================================================
    // Rows
    // ========================================================================

    logic [15:0] wordline;

    for (genvar r = 0; r < 16; r++) begin : rows
        assign #(WORDLINE_RISE_NS, WORDLINE_FALL_NS) wordline[r] = wl_en & (row == r);
    end

    logic wordline_open;

    assign wordline_open = |wordline;

    function automatic integer open_row();
        open_row = -1;
        for (int r = 0; r < 16; r++)
            if (wordline[r])
                open_row = (open_row < 0) ? r : -2;
    endfunction

    // ========================================================================
    // Cells
    // ========================================================================
    // Physical column 2 * bit + a0. A cell that was never written holds x.

    logic [15:0] storage [0:15];

    initial
        for (int r = 0; r < 16; r++)
            storage[r] = 'x;

    // write, once the wordline and the driver overlap for the flip time
    logic write_window;

    assign write_window = wordline_open & wd_en;

    always @(posedge write_window) begin : write_cells
        integer r;
        r = open_row();
        #(CELL_WRITE_NS);
        if (write_window && r >= 0 && r == open_row())
            for (int i = 0; i < 8; i++)
                storage[r][2 * i + col] = wdata[i];
        else if (r == -2)
            for (int i = 0; i < 8; i++)
                storage[0][2 * i + col] = 'x;
    end

    // ========================================================================
    // Bitlines and data lines
    // ========================================================================
    // Every column of the open row leaves vpre at I_cell / C_bl once its onset
    // has passed, and slows as the cell's drain falls, which the time constant
    // C_bl Vpre / I_cell stands for. The bitlines float once the wordline
    // closes, and the data line follows MUX_LAG_NS behind. Splits are in mV,
    // signed, positive where the column favours a one.

    localparam real BITLINE_TAU_NS = BITLINE_CAPACITANCE_FF * VPRE_V / (CELL_CURRENT_FACTOR * CELL_CURRENT_UA);

    realtime read_open_ns;
    realtime read_close_ns;
    realtime precharge_start_ns;
    integer  read_row;
    logic    read_column;
    logic    read_valid;
    logic    write_access;
    real     residual_mv      [0:15];
    real     open_residual_mv [0:15];

    initial begin
        read_valid         = 1'b0;
        write_access       = 1'b0;
        read_row           = -1;
        read_column        = 1'b0;
        read_open_ns       = 0.0;
        read_close_ns      = 0.0;
        precharge_start_ns = 0.0;
        for (int c = 0; c < 16; c++)
            residual_mv[c] = 0.0;
    end

    always @(posedge wordline_open) begin
        read_open_ns  = $realtime;
        read_close_ns = 1.0e9;
        read_row      = open_row();
        read_column   = col;
        write_access  = wd_en;
        read_valid    = pre_n && !wd_en;
        for (int c = 0; c < 16; c++)
            open_residual_mv[c] = residual_mv[c];
    end

    always @(negedge wordline_open)
        read_close_ns = $realtime;

    // Precharge meets each column's split as the access left it. A write
    // leaves its own column at full swing.
    always @(negedge pre_n) begin
        precharge_start_ns = $realtime;
        if (read_row >= 0) begin
            for (int c = 0; c < 16; c++)
                residual_mv[c] = open_residual_mv[c] + bitline_split_mv($realtime) * polarity(storage[read_row][c]);
            if (write_access)
                for (int i = 0; i < 8; i++)
                    residual_mv[2 * i + read_column] = 1000.0 * VPRE_V * polarity(wdata[i]);
        end
        read_row   = -1;
        read_valid = 1'b0;
    end

    always @(posedge pre_n)
        for (int c = 0; c < 16; c++)
            residual_mv[c] = residual_mv[c] * $exp(-($realtime - precharge_start_ns) / PRECHARGE_TAU_NS);

    function automatic real polarity(input logic stored);
        polarity = (stored === 1'b1) ? 1.0 : ((stored === 1'b0) ? -1.0 : 0.0);
    endfunction

    function automatic real bitline_split_mv(input realtime at_ns);
        real open_ns;
        open_ns = ((at_ns < read_close_ns) ? at_ns : read_close_ns) - read_open_ns - BITLINE_ONSET_NS;
        bitline_split_mv = (open_ns > 0.0) ? 1000.0 * VPRE_V * (1.0 - $exp(-open_ns / BITLINE_TAU_NS)) : 0.0;
    endfunction

    // ========================================================================
    // Amplifier offsets
    // ========================================================================
    // One draw a bit from the sigma of the offset equation, with a fixed seed
    // that each instance of a record bench moves.

    real offset_mv [0:7];

    initial begin : draw_offsets
        integer seed;
        seed = OFFSET_SEED + 7919 * INSTANCE;  // prime step, so instance seeds never meet
        for (int i = 0; i < 8; i++)
            offset_mv[i] = OFFSET_SIGMA_MV * $dist_normal(seed, 0, 1000) / 1000.0;
        if (INSTANCE == 0)
            $display("fessa_model: offset sigma %0.3f mV from the offset equation, seed %0d",
                     OFFSET_SIGMA_MV, OFFSET_SEED);
    end

    // ========================================================================
    // Resolve time against split
    // ========================================================================
    // sa_en rising to the latch node at half supply, for a split held on the
    // data lines, interpolated in the logarithm of the split. Below the
    // smallest point it follows the slope of the two smallest, as a
    // regenerating stage does.

    // A split of zero would resolve never, and a tie is left at 1 uV.
    localparam real SMALLEST_SPLIT_MV = 0.001;

    real split_point_mv [0:7];
    real resolve_one_ns [0:7];
    real resolve_zero_ns [0:7];

    initial begin
        split_point_mv[0] = RESOLVE_SPLIT_0_MV;  resolve_one_ns[0] = RESOLVE_ONE_0_NS;  resolve_zero_ns[0] = RESOLVE_ZERO_0_NS;
        split_point_mv[1] = RESOLVE_SPLIT_1_MV;  resolve_one_ns[1] = RESOLVE_ONE_1_NS;  resolve_zero_ns[1] = RESOLVE_ZERO_1_NS;
        split_point_mv[2] = RESOLVE_SPLIT_2_MV;  resolve_one_ns[2] = RESOLVE_ONE_2_NS;  resolve_zero_ns[2] = RESOLVE_ZERO_2_NS;
        split_point_mv[3] = RESOLVE_SPLIT_3_MV;  resolve_one_ns[3] = RESOLVE_ONE_3_NS;  resolve_zero_ns[3] = RESOLVE_ZERO_3_NS;
        split_point_mv[4] = RESOLVE_SPLIT_4_MV;  resolve_one_ns[4] = RESOLVE_ONE_4_NS;  resolve_zero_ns[4] = RESOLVE_ZERO_4_NS;
        split_point_mv[5] = RESOLVE_SPLIT_5_MV;  resolve_one_ns[5] = RESOLVE_ONE_5_NS;  resolve_zero_ns[5] = RESOLVE_ZERO_5_NS;
        split_point_mv[6] = RESOLVE_SPLIT_6_MV;  resolve_one_ns[6] = RESOLVE_ONE_6_NS;  resolve_zero_ns[6] = RESOLVE_ZERO_6_NS;
        split_point_mv[7] = RESOLVE_SPLIT_7_MV;  resolve_one_ns[7] = RESOLVE_ONE_7_NS;  resolve_zero_ns[7] = RESOLVE_ZERO_7_NS;
    end

    function automatic real resolve_ns(input real split_mv, input logic one);
        integer low;
        real    fraction;
        real    low_ns;
        real    high_ns;
        if (split_mv < SMALLEST_SPLIT_MV)
            split_mv = SMALLEST_SPLIT_MV;
        low = 0;
        for (int k = 0; k < 7; k++)
            if (split_mv >= split_point_mv[k])
                low = k;
        fraction = $ln(split_mv / split_point_mv[low]) / $ln(split_point_mv[low + 1] / split_point_mv[low]);
        if (split_mv > split_point_mv[7])
            fraction = 1.0;
        low_ns  = one ? resolve_one_ns[low]     : resolve_zero_ns[low];
        high_ns = one ? resolve_one_ns[low + 1] : resolve_zero_ns[low + 1];
        resolve_ns = low_ns + fraction * (high_ns - low_ns);
        if (resolve_ns < 0.0)
            resolve_ns = 0.0;
    endfunction

    // ========================================================================
    // Sense and output latch
    // ========================================================================
    // The amplifier is held balanced until sa_en rises and decides on the
    // split it finds then. The latch follows while sa_en is high, so a
    // decision later than the fall of sa_en leaves q unknown.

    integer read_sequence;
    real    sense_split_mv [0:7];

    initial begin
        read_sequence = 0;
        q             = '0;
    end

    always @(posedge sa_en)
        read_sequence = read_sequence + 1;

    always @(rst_n)
        if (!rst_n)
            q = '0;

    for (genvar i = 0; i < 8; i++) begin : bits

        always @(posedge sa_en) begin : decide
            integer  access;
            logic    stored;
            logic    decision;
            real     split_mv;
            realtime resolve;

            #0;
            access = read_sequence;
            stored   = (read_row >= 0) ? storage[read_row][2 * i + read_column] : 1'bx;
            split_mv = bitline_split_mv($realtime - MUX_LAG_NS) * polarity(stored)
                     + open_residual_mv[2 * i + read_column] + offset_mv[i];
            sense_split_mv[i] = split_mv;
            decision = (split_mv > 0.0);
            resolve  = resolve_ns((split_mv > 0.0) ? split_mv : -split_mv, decision);

            #(resolve);
            if (rst_n && access == read_sequence) begin
                if (!sa_en || !amp_en || !read_valid || (stored !== 1'b0 && stored !== 1'b1))
                    decision = 1'bx;
                #(decision === 1'b0 ? OUTPUT_FALL_NS : OUTPUT_RISE_NS);
                if (rst_n && access == read_sequence)
                    q[i] = decision;
            end
        end

    end

endmodule
