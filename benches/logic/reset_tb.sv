// ==============================================================================
// reset_tb.sv : unknown outputs of the column logic after reset
// ==============================================================================

`timescale 1ns / 1ps

module reset_tb;

    localparam int PERIOD           = 100;
    localparam int WAKE_CYCLES      = 250;
    localparam int RESET_CYCLES     = 310;
    localparam int INTEGRATE_CYCLES = 80;
    localparam int SAMPLE_CYCLES    = 20;
    localparam int TRIM_PERIOD      = 97;
    localparam int TRIM_OFFSET      = 31;

    // --------------------------------------------------------------------------
    // Device with unknown clocks
    // --------------------------------------------------------------------------

    logic       clock_free = 1'b0;
    logic       trim_clock_free = 1'b0;
    logic       clock_unknown;
    logic       clk;
    logic       trim_clk;
    logic       rst_n;
    logic       start;
    logic       trim_data;
    logic       trim_load;
    logic       pd, pre, rst, sel, sample, busy;
    logic       trim_out;
    logic [4:0] trim_code;

    always #(PERIOD / 2) clock_free = ~clock_free;

    initial begin
        #(TRIM_OFFSET);
        forever #(TRIM_PERIOD / 2.0) trim_clock_free = ~trim_clock_free;
    end

    assign clk      = clock_unknown ? 1'bx : clock_free;
    assign trim_clk = clock_unknown ? 1'bx : trim_clock_free;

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

    // --------------------------------------------------------------------------
    // Output sampling
    // --------------------------------------------------------------------------

    integer unknown_outputs = 0;
    integer samples_taken   = 0;
    bit     sampling        = 1'b0;
    bit     complete        = 1'b1;

    task automatic look(input string where);
        logic [11:0] outputs;

        outputs       = {pd, pre, rst, sel, sample, busy, trim_out, trim_code};
        samples_taken = samples_taken + 1;
        for (int bit_index = 0; bit_index < 12; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknown_outputs = unknown_outputs + 1;
                $display("UNKNOWN %0t ns, %s: pd pre rst sel sample busy = %b, trim_out = %b, trim_code = %b",
                         $time, where, outputs[11:6], outputs[5], outputs[4:0]);
            end
    endtask

    // every falling clock edge once the first reset has been applied
    always @(negedge clock_free)
        if (sampling) look("running");

    // Fills the chain with ones and loads them, so that each reset has a
    // whole code and chain to clear.
    task automatic load_ones(input string name);
        @(negedge trim_clock_free);
        trim_data = 1'b1;
        repeat (5) @(negedge trim_clock_free);
        trim_load = 1'b1;
        @(negedge trim_clock_free);
        trim_load = 1'b0;
        if (trim_code !== 5'b11111 || trim_out !== 1'b1) begin
            complete = 1'b0;
            $display("reset test: %s, no code loaded, trim_code = %b", name, trim_code);
        end
    endtask

    // Reaches a phase by its output vector, a count of cycles after pd falls.
    task automatic enter_phase(input string name, input int cycles_in, input logic [3:0] expected);
        load_ones(name);
        @(negedge clock_free);
        start = 1'b1;
        repeat (3) @(negedge clock_free);
        start = 1'b0;
        wait_for_pd_fall();
        repeat (cycles_in) @(posedge clock_free);
        #30;
        if ({pd, pre, rst, sel} !== expected) begin
            complete = 1'b0;
            $display("reset test: %s not reached, pd pre rst sel = %b", name, {pd, pre, rst, sel});
        end
    endtask

    task automatic wait_for_pd_fall;
        for (int n = 0; n < 10 && pd !== 1'b0; n++) @(posedge clock_free);
        #1;
    endtask

    // Asserts rst_n with the clocks and the other inputs unknown, then
    // releases it with all known again.
    task automatic reset_with_unknowns(input string name);
        rst_n         = 1'b0;
        clock_unknown = 1'b1;
        start         = 1'bx;
        trim_data     = 1'bx;
        trim_load     = 1'bx;
        #1 look({name, ", 1 ns into reset"});
        repeat (10) begin
            #(PERIOD / 2) look({name, ", in reset with the clock unknown"});
        end

        clock_unknown = 1'b0;
        repeat (10) begin
            @(negedge clock_free);
            look({name, ", in reset with the inputs unknown"});
        end

        start     = 1'b0;
        trim_data = 1'b0;
        trim_load = 1'b0;
        @(negedge clock_free);
        rst_n = 1'b1;
        repeat (5) begin
            @(posedge clock_free);
            #1 look({name, ", after release"});
        end
    endtask

    // --------------------------------------------------------------------------
    // Sequence
    // --------------------------------------------------------------------------

    initial begin
        $timeformat(-9, 0, "", 0);

        // power-up with every input unknown but rst_n
        rst_n         = 1'b0;
        clock_unknown = 1'b1;
        start         = 1'bx;
        trim_data     = 1'bx;
        trim_load     = 1'bx;
        reset_with_unknowns("power-up");
        sampling = 1'b1;
        repeat (50) @(negedge clock_free);

        // reset in each phase of a frame
        enter_phase("wake", 100, 4'b0111);
        reset_with_unknowns("wake");
        enter_phase("reset", WAKE_CYCLES + RESET_CYCLES / 2, 4'b0011);
        reset_with_unknowns("reset");
        enter_phase("integrate", WAKE_CYCLES + RESET_CYCLES + 30, 4'b0001);
        reset_with_unknowns("integrate");
        enter_phase("sample", WAKE_CYCLES + RESET_CYCLES + INTEGRATE_CYCLES + 5, 4'b0000);
        reset_with_unknowns("sample");

        // reset in sleep, then a whole frame after it
        load_ones("sleep");
        repeat (20) @(negedge clock_free);
        reset_with_unknowns("sleep");
        enter_phase("the next frame", 10, 4'b0111);
        repeat (WAKE_CYCLES + RESET_CYCLES + INTEGRATE_CYCLES + SAMPLE_CYCLES + 20) @(negedge clock_free);
        look("sleep after the last frame");

        // A phase that was never reached means the test did not run.
        $display("reset test: %0d output samples", samples_taken);
        if (complete) $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
