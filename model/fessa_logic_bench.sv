// ----------------------------------------------------------------------------
// fessa_logic_bench.sv  self-checking random traffic around the model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module fessa_logic_bench;

    // ========================================================================
    // Settings
    // ========================================================================

    localparam real PERIOD_NS  = 10.0;
    localparam real HALF_NS    = PERIOD_NS / 2;
    localparam real ACCESS_NS  = 4.5;
    localparam real HOLD_NS    = 9.8;
    localparam real RELEASE_NS = 1.0;

    localparam int  WORDS            = 32;
    localparam int  RANDOM_DEFAULT   = 1200;
    localparam int  SEED_DEFAULT     = 1;
    localparam int  RESET_CYCLES     = 2;
    localparam int  SHOWN_MISMATCHES = 10;

    // Traffic mix in percent
    localparam int  READ_PERCENT      = 45;
    localparam int  WRITE_PERCENT     = 40;
    localparam int  SAME_PERCENT      = 30;
    localparam int  NEIGHBOUR_PERCENT = 15;

    typedef enum logic [1:0] {IDLE, READ, WRITE, RESET} kind_t;

    // ========================================================================
    // Macro
    // ========================================================================

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       cs    = 1'b0;
    logic       we    = 1'b0;
    logic [4:0] a     = '0;
    logic [7:0] d     = '0;
    logic [7:0] q;

    fessa_model dut (.*);

    always #(HALF_NS) clk = ~clk;

    // ========================================================================
    // Scoreboard
    // ========================================================================

    logic [7:0] words [WORDS];
    logic [7:0] expected_q = 8'h00;

    kind_t      pending_kind    = RESET;
    logic [4:0] pending_address = '0;
    logic [7:0] pending_data    = '0;

    int transactions = 0;
    int mismatches   = 0;
    int reads        = 0;
    int writes       = 0;
    int idles        = 0;
    int resets       = 0;

    // Sequence coverage
    int same_word        = 0;
    int other_word       = 0;
    int write_read       = 0;
    int read_after_reset = 0;

    kind_t      last_kind    = RESET;
    logic [4:0] last_address = '0;

    function string kind_name(kind_t kind);
        case (kind)
            IDLE:    return "idle";
            READ:    return "read";
            WRITE:   return "write";
            default: return "reset";
        endcase
    endfunction

    function automatic bit compare(string check, kind_t kind, logic [4:0] address, realtime edge_time);
        if (q === expected_q)
            return 1'b0;
        if (mismatches < SHOWN_MISMATCHES)
            $display("mismatch %0d at %0.3f ns, %s of word %0d from the edge at %0.3f ns, %s check, q %h against %h",
                     mismatches + 1, $realtime, kind_name(kind), address, edge_time, check, q, expected_q);
        return 1'b1;
    endfunction

    function automatic void record_sequence(kind_t kind, logic [4:0] address);
        logic access, last_access;

        access      = kind == READ || kind == WRITE;
        last_access = last_kind == READ || last_kind == WRITE;

        if (access && last_access && address == last_address)
            same_word++;
        if (access && last_access && address != last_address)
            other_word++;
        if (kind == READ && last_kind == WRITE && address == last_address)
            write_read++;
        if (kind == READ && last_kind == RESET)
            read_after_reset++;

        last_kind    = kind;
        last_address = address;
    endfunction

    // Each rising edge is one transaction, checked once the access time has
    // passed and again just before the next edge.
    always @(posedge clk) begin : check
        kind_t      kind;
        logic [4:0] address;
        realtime    edge_time;
        bit         failed;

        kind      = pending_kind;
        address   = pending_address;
        edge_time = $realtime;
        if (!rst_n)
            kind = RESET;

        case (kind)
            READ: begin
                expected_q = words[address];
                reads++;
            end
            WRITE: begin
                words[address] = pending_data;
                writes++;
            end
            IDLE:
                idles++;
            RESET:
                resets++;
        endcase
        record_sequence(kind, address);

        #(ACCESS_NS);
        failed = compare("access", kind, address, edge_time);

        #(HOLD_NS - ACCESS_NS);
        if (!failed)
            failed = compare("hold", kind, address, edge_time);

        transactions++;
        if (failed)
            mismatches++;
    end

    // ========================================================================
    // Stimulus
    // ========================================================================

    integer seed;
    logic [4:0] previous_address = '0;

    function automatic int below(int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    // Drive at the falling edge, so each input is held half a period either
    // side of the rising edge that latches it.
    task automatic drive(kind_t kind, logic [4:0] address, logic [7:0] data);
        @(negedge clk);
        cs              = kind == READ || kind == WRITE;
        we              = kind == WRITE ? 1'b1 : kind == READ ? 1'b0 : below(2);
        a               = address;
        d               = data;
        pending_kind    = kind;
        pending_address = address;
        pending_data    = data;
        if (kind == READ || kind == WRITE)
            previous_address = address;
    endtask

    task automatic random_transaction();
        int         pick;
        logic [4:0] address;
        kind_t      kind;

        pick = below(100);
        kind = pick < READ_PERCENT ? READ : pick < READ_PERCENT + WRITE_PERCENT ? WRITE : IDLE;

        pick = below(100);
        if (pick < SAME_PERCENT)
            address = previous_address;
        else if (pick < SAME_PERCENT + NEIGHBOUR_PERCENT)
            address = previous_address ^ 5'd1;
        else
            address = below(WORDS);

        drive(kind, address, below(256));
    endtask

    // Inputs keep changing while rst_n is low, and an access asked for then
    // must not reach the array. The release comes while clk is low, so the
    // latches are open and take the next access before its edge.
    task automatic reset_macro(kind_t first);
        @(negedge clk);
        rst_n        = 1'b0;
        expected_q   = 8'h00;
        pending_kind = RESET;
        cs           = 1'b1;
        we           = below(2);
        a            = below(WORDS);
        d            = below(256);
        repeat (RESET_CYCLES - 1)
            drive(below(2) ? READ : WRITE, below(WORDS), below(256));
        drive(first, below(WORDS), below(256));
        #(RELEASE_NS) rst_n = 1'b1;
    endtask

    task automatic fill();
        int order [WORDS];
        int swap;
        int k;

        foreach (order[i])
            order[i] = i;
        for (int i = WORDS - 1; i > 0; i--) begin
            k        = below(i + 1);
            swap     = order[i];
            order[i] = order[k];
            order[k] = swap;
        end
        foreach (order[i])
            drive(WRITE, order[i], below(256));
    endtask

    task automatic read_all();
        for (int i = 0; i < WORDS; i++)
            drive(READ, (i * 7 + 3) % WORDS, below(256));
    endtask

    task automatic load_q();
        logic [4:0] address;

        address = below(WORDS);
        drive(WRITE, address, 8'h01 + below(255));
        drive(READ, address, below(256));
    endtask

    // ========================================================================
    // Run
    // ========================================================================

    int random_count;

    initial begin
        if (!$value$plusargs("seed=%d", seed))
            seed = SEED_DEFAULT;
        if (!$value$plusargs("transactions=%d", random_count))
            random_count = RANDOM_DEFAULT;
        $display("logic bench, seed %0d, %0d random transactions", seed, random_count);

        // Power-up reset
        repeat (RESET_CYCLES - 1)
            drive(RESET, below(WORDS), below(256));
        drive(IDLE, below(WORDS), below(256));
        #(RELEASE_NS) rst_n = 1'b1;

        fill();

        repeat (random_count / 2)
            random_transaction();

        // Reset in the middle, with a word on q
        load_q();
        reset_macro(READ);
        read_all();

        repeat (random_count - random_count / 2)
            random_transaction();

        repeat (2)
            drive(IDLE, below(WORDS), below(256));
        @(negedge clk);
        @(posedge clk);
        #(HOLD_NS + 0.1);

        $display("coverage, %0d reads, %0d writes, %0d idle and %0d reset cycles", reads, writes, idles, resets);
        $display("coverage, %0d back-to-back accesses to the same word, %0d to different words", same_word, other_word);
        $display("coverage, %0d reads right after a write of the same word, %0d reads right after reset",
                 write_read, read_after_reset);
        if (same_word == 0 || other_word == 0 || write_read == 0 || idles == 0 || read_after_reset == 0)
            $fatal(1, "the traffic missed a required sequence, so the figures are withheld");

        $display("transactions = %0d", transactions);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
