// ==============================================================================
// trim_tb.sv : self-checking testbench of the bias trim register
// ==============================================================================

`timescale 1ns / 1ps

module trim_tb;

    // --------------------------------------------------------------------------
    // Timing
    // --------------------------------------------------------------------------

    localparam int PERIOD          = 100;
    localparam int WATCHDOG_CYCLES = 100000;

    // The test clock runs off the frame clock's grid, so that busy reaches the
    // synchroniser at every phase of trim_clk.
    localparam int TRIM_PERIOD = 97;
    localparam int TRIM_OFFSET = 31;

    // A change of busy reaches the load guard through two flops, so the third
    // trim_clk edge after it is the first that it governs.
    localparam int SYNC_EDGES = 3;

    // the untrimmed channel, as the register resets to it
    localparam logic [4:0] RESET_CODE = 5'b10000;

    // --------------------------------------------------------------------------
    // Device, and a second column on its serial output
    // --------------------------------------------------------------------------

    logic       clk       = 1'b0;
    logic       trim_clk;
    logic       rst_n;
    logic       start     = 1'b0;
    logic       trim_data = 1'b0;
    logic       trim_load = 1'b0;
    logic       pd, pre, rst, sel, sample, busy;
    logic       trim_out;
    logic [4:0] trim_code;
    logic       next_out;
    logic [4:0] next_code;

    column_logic dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .pd        (pd),
        .pre       (pre),
        .rst       (rst),
        .sel       (sel),
        .sample    (sample),
        .busy      (busy),
        .trim_clk  (trim_clk),
        .trim_data (trim_data),
        .trim_load (trim_load),
        .trim_out  (trim_out),
        .trim_code (trim_code)
    );

    trim_register next_column (
        .trim_clk  (trim_clk),
        .rst_n     (rst_n),
        .trim_data (trim_out),
        .trim_load (trim_load),
        .hold      (busy),
        .trim_out  (next_out),
        .trim_code (next_code)
    );

    always #(PERIOD / 2) clk = ~clk;

    // trim_clk is a burst of pulses on a free-running grid, as a tester gives
    // it: a pulse comes only where a task has asked for one, and the inputs
    // change only while the grid is low.
    logic trim_tick    = 1'b0;
    logic trim_run     = 1'b0;
    logic pending      = 1'b0;
    logic pending_data = 1'b0;
    logic pending_load = 1'b0;

    initial begin
        #(TRIM_OFFSET);
        forever #(TRIM_PERIOD / 2.0) trim_tick = ~trim_tick;
    end

    always @(negedge trim_tick) begin
        trim_run = pending;
        if (pending) {trim_data, trim_load} = {pending_data, pending_load};
        pending = 1'b0;
    end

    assign trim_clk = trim_tick & trim_run;

    // --------------------------------------------------------------------------
    // Check counting
    // --------------------------------------------------------------------------

    integer checks   = 0;
    integer failures = 0;

    task automatic check(input bit ok, input string reason);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            $display("FAIL %0t ns: %s", $time, reason);
        end
    endtask

    task automatic report;
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
    endtask

    // --------------------------------------------------------------------------
    // Reference chain
    // --------------------------------------------------------------------------

    // Ten stages, the first five in the device and the last five in the next
    // column, updated on each rising trim_clk as the two registers should be.
    // A running frame or rst_n closes the load guard at once, and it opens
    // on the second rising trim_clk after both have gone.
    logic [9:0] model_chain = {RESET_CODE, RESET_CODE};
    logic [4:0] model_code  = RESET_CODE;
    logic [4:0] model_next  = RESET_CODE;
    logic       model_meta  = 1'b0;
    logic       model_open  = 1'b0;
    logic       model_block;

    assign model_block = busy | !rst_n;

    always @(posedge trim_clk or posedge model_block)
        if (model_block) {model_open, model_meta} <= 2'b00;
        else             {model_open, model_meta} <= {model_meta, 1'b1};

    always @(posedge trim_clk or negedge rst_n)
        if (!rst_n) begin
            model_chain <= {RESET_CODE, RESET_CODE};
            model_code  <= RESET_CODE;
            model_next  <= RESET_CODE;
        end else begin
            if (!trim_load) model_chain <= {model_chain[8:0], trim_data};
            else if (model_open) begin
                model_code <= model_chain[4:0];
                model_next <= model_chain[9:5];
            end
        end

    // Both columns are compared with the model after every rising edge, once
    // their flops have settled.
    integer edge_checks    = 0;
    integer edge_failures  = 0;
    integer off_edge_moves = 0;

    always @(posedge trim_clk)
        if (rst_n === 1'b1) begin
            #5;
            edge_checks = edge_checks + 1;
            if (trim_out !== model_chain[4] || trim_code !== model_code ||
                next_out !== model_chain[9] || next_code !== model_next) begin
                edge_failures = edge_failures + 1;
                $display("FAIL %0t ns: trim_out %b code %b, next column %b %b, expected %b %b, %b %b",
                         $time, trim_out, trim_code, next_out, next_code,
                         model_chain[4], model_code, model_chain[9], model_next);
            end
        end

    // the code moves only on a rising trim_clk, or on reset
    time last_trim_edge = 0;

    always @(posedge trim_clk) last_trim_edge = $time;

    always @(trim_code or next_code)
        if (rst_n === 1'b1 && $time != last_trim_edge) begin
            off_edge_moves = off_edge_moves + 1;
            $display("FAIL %0t ns: the code moved between trim_clk edges", $time);
        end

    // --------------------------------------------------------------------------
    // Serial access
    // --------------------------------------------------------------------------

    // One trim_clk edge with the given inputs; returns 5 ns after it. A call
    // made within half a period of the last edge gets the very next one.
    task automatic trim_edge(input logic data, input logic load);
        pending_data = data;
        pending_load = load;
        pending      = 1'b1;
        @(posedge trim_clk);
        #5;
    endtask

    // Shifts bits in, the first given bit first.
    task automatic shift_bits(input logic [31:0] bits, input int count);
        for (int n = count - 1; n >= 0; n--) trim_edge(bits[n], 1'b0);
    endtask

    // One load edge, with the data opposite to the last bit, which the chain
    // must not take.
    task automatic load_once;
        trim_edge(~trim_data, 1'b1);
    endtask

    // Shifts a code in, MSB first, and checks trim_out stage by stage.
    task automatic shift_code(input string name, input logic [4:0] code);
        logic [4:0] previous;

        previous = model_chain[4:0];
        for (int n = 4; n >= 0; n--) begin
            trim_edge(code[n], 1'b0);
            check(trim_out === (n == 0 ? code[4] : previous[n - 1]),
                  $sformatf("%s: trim_out = %b after shifting bit %0d", name, trim_out, 4 - n));
            check(trim_code === model_code, $sformatf("%s: the code moved while shifting", name));
        end
    endtask

    task automatic expect_code(input string name, input logic [4:0] code);
        check(trim_code === code, $sformatf("%s: trim_code = %b, expected %b", name, trim_code, code));
    endtask

    // grid periods with trim_clk stopped
    task automatic wait_trim_ticks(input int ticks);
        repeat (ticks) @(posedge trim_tick);
    endtask

    task automatic pulse_start;
        @(negedge clk);
        start = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b0;
    endtask

    // --------------------------------------------------------------------------
    // Test sequence
    // --------------------------------------------------------------------------

    logic [4:0] first_code;
    logic [4:0] frame_code;
    integer     code_moves;

    initial begin
        $timeformat(-9, 0, "", 0);

        // reset value
        // rst_n falls from unknown, because with trim_clk stopped only its
        // edge clears the register.
        #1 rst_n = 1'b0;
        repeat (5) @(negedge clk);
        expect_code("in reset", RESET_CODE);
        check(trim_out === RESET_CODE[4], "in reset: trim_out is not the reset code's first bit");
        rst_n = 1'b1;
        wait_trim_ticks(3);
        expect_code("after reset", RESET_CODE);
        check(trim_out === RESET_CODE[4], "after reset: trim_out is not the reset code's first bit");

        // a load on the first edges after reset is refused
        rst_n = 1'b0;
        #20 rst_n = 1'b1;
        load_once();
        expect_code("load on the first edge after reset", RESET_CODE);

        // shift without load leaves the code
        first_code = 5'b10110;
        shift_code("first shift", first_code);
        expect_code("first shift, before load", RESET_CODE);
        wait_trim_ticks(4);
        expect_code("first shift, idle", RESET_CODE);

        // load, and the chain holds on the load edge
        load_once();
        expect_code("first load", first_code);
        check(trim_out === first_code[4], "first load: the chain shifted on the load edge");
        shift_code("shift out after load", 5'b00000);
        expect_code("shift out after load", first_code);
        check(trim_out === 1'b0, "shift out after load: trim_out is not 0 after five zeros");

        // every code, codes 0 and 16 among them
        for (int code = 0; code < 32; code++) begin
            shift_code($sformatf("code %0d", code), 5'(code));
            load_once();
            expect_code($sformatf("code %0d", code), 5'(code));
        end

        // two columns in a chain, the next column's bits first
        shift_bits({22'b0, 5'b01101, 5'b10011}, 10);
        load_once();
        expect_code("two columns", 5'b10011);
        check(next_code === 5'b01101, $sformatf("two columns: next column's code = %b, expected 01101", next_code));

        // a load during a frame is ignored
        shift_code("before the frame", 5'b00111);
        load_once();
        expect_code("before the frame", 5'b00111);
        frame_code = 5'b00111;
        pulse_start();
        wait (busy === 1'b1);
        code_moves = 0;
        fork
            begin : watch
                forever @(trim_code) code_moves = code_moves + 1;
            end
            begin
                // The shift edges carry busy through the synchroniser.
                shift_code("in the frame", 5'b11000);
                load_once();
                expect_code("load in the frame", frame_code);
                check(trim_out === 1'b1, "load in the frame: the chain shifted on the ignored load edge");
                while (busy === 1'b1) trim_edge(1'b0, 1'b1);
                disable watch;
            end
        join
        check(code_moves == 0, $sformatf("in the frame: the code moved %0d times", code_moves));
        expect_code("end of the frame", frame_code);

        // the same chain loads once the frame is over
        check(trim_out === 1'b1, "after the frame: the chain lost its contents");
        repeat (SYNC_EDGES) load_once();
        expect_code("load after the frame", 5'b11000);

        // a lone load edge in a frame, with trim_clk stopped since before it,
        // is refused as well
        shift_code("before a lone load", 5'b00011);
        repeat (SYNC_EDGES) load_once();
        expect_code("before a lone load", 5'b00011);
        shift_code("chain for a lone load", 5'b11100);
        pulse_start();
        wait (busy === 1'b1);
        repeat (40) @(negedge clk);
        load_once();
        expect_code("lone load in the frame", 5'b00011);
        wait (busy === 1'b0);
        repeat (SYNC_EDGES) load_once();
        expect_code("load after the second frame", 5'b11100);

        // rst_n clears the chain and sets the reset code at once
        shift_code("before rst_n", 5'b10001);
        @(negedge trim_tick);
        #7 rst_n = 1'b0;
        #1 expect_code("1 ns after rst_n fell", RESET_CODE);
        check(trim_out === RESET_CODE[4] && next_out === RESET_CODE[4] && next_code === RESET_CODE,
              "1 ns after rst_n fell: a column was not cleared");
        wait_trim_ticks(4);
        rst_n = 1'b1;
        shift_code("after rst_n", 5'b01010);
        load_once();
        expect_code("load after rst_n", 5'b01010);

        // whole run
        check(edge_checks > 200, $sformatf("only %0d edges compared with the model", edge_checks));
        check(edge_failures == 0, $sformatf("%0d edges disagreed with the model", edge_failures));
        check(off_edge_moves == 0, $sformatf("%0d code changes between trim_clk edges", off_edge_moves));

        report();
        $finish;
    end

    initial begin
        repeat (WATCHDOG_CYCLES) @(posedge clk);
        check(1'b0, "the test sequence did not finish within the cycle limit");
        report();
        $finish;
    end

endmodule
