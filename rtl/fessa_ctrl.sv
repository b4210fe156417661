// ----------------------------------------------------------------------------
// fessa_ctrl.sv  latched control for the fessa macro
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module fessa_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cs,
    input  logic       we,
    input  logic [4:0] a,
    input  logic [7:0] d,
    input  logic       wl_pulse,
    input  logic       split_tap,
    input  logic       amp_start,
    input  logic       sae_pulse,
    input  logic       amp_end,
    output logic [3:0] row,
    output logic       col,
    output logic       col_n,
    output logic [7:0] wdata,
    output logic       wl_en,
    output logic       wd_en,
    output logic       amp_en,
    output logic       sa_en
);

    // ========================================================================
    // Input latches
    // ========================================================================

    logic       cs_latched;
    logic       we_latched;
    logic [4:0] address;
    logic [7:0] data;

    // Command
    always_latch begin
        if (!rst_n) begin
            cs_latched = 1'b0;
            we_latched = 1'b0;
        end else if (!clk) begin
            cs_latched = cs;
            we_latched = we;
        end
    end

    // Address. The reset waits for wl_en to fall, because a row that
    // cleared first would select row 0 while the wordline is still enabled.
    logic address_clear;

    assign address_clear = ~rst_n & ~wl_en;

    always_latch begin
        if (address_clear)
            address = '0;
        else if (!clk)
            address = a;
    end

    // The data latches open on the raw we input, so reads leave wdata and
    // its load still. we must therefore meet setup and hold at the clk rise.
    always_latch begin
        if (!rst_n)
            data = '0;
        else if (!clk && we)
            data = d;
    end

    // ========================================================================
    // Phase gating
    // ========================================================================

    logic write;
    logic read;
    logic wl_enable;
    logic wd_enable;
    logic amp_enable;
    logic sa_enable;

    assign write = cs_latched & we_latched;
    assign read  = cs_latched & ~we_latched;

    // On reads the wordline closes at split_tap, once the split has passed
    // the amplifier's need. split_tap stays high until clk falls, after
    // wl_pulse has ended, so no flag is needed to hold the wordline closed.
    // rst_n gates every enable directly, so a reset in the middle of an
    // access cannot send a runt pulse to row 0.
    assign wl_enable  = rst_n & wl_pulse & (write | read & ~split_tap);
    assign wd_enable  = rst_n & write & wl_pulse;
    assign amp_enable = rst_n & read & amp_start & ~amp_end;
    assign sa_enable  = rst_n & read & sae_pulse;

    // ========================================================================
    // Outputs
    // ========================================================================

    assign row   = address[4:1];
    assign wdata = data;

    // amp_en runs from amp_start, ahead of wl_en, to amp_end, a tap of its
    // own after sae_pulse, so the tail is cut only once the latch is closed.
    fessa_drive col_driver    (.A(address[0]),  .X(col));
    fessa_drive col_n_driver  (.A(~address[0]), .X(col_n));
    fessa_drive wl_en_driver  (.A(wl_enable),   .X(wl_en));
    fessa_drive wd_en_driver  (.A(wd_enable),   .X(wd_en));
    fessa_drive amp_en_driver (.A(amp_enable),  .X(amp_en));
    fessa_drive sa_en_driver  (.A(sa_enable),   .X(sa_en));

endmodule

// ============================================================================
// Output buffer
// ============================================================================

// Synthesis replaces each instance by a kit buffer chosen for its load.

module fessa_drive (
    input  logic A,
    output logic X
);

    assign X = A;

endmodule
