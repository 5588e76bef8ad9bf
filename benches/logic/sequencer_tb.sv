// ==============================================================================
// sequencer_tb.sv : self-checking testbench of the frame sequencer
// ==============================================================================

`timescale 1ns / 1ps

module sequencer_tb;

    // --------------------------------------------------------------------------
    // Frame timing
    // --------------------------------------------------------------------------

    localparam int  PERIOD           = 100;
    localparam int  WAKE_CYCLES      = 250;
    localparam int  RESET_CYCLES     = 310;
    localparam int  INTEGRATE_CYCLES = 80;
    localparam int  SAMPLE_CYCLES    = 20;
    localparam int  FRAME_CYCLES     = WAKE_CYCLES + RESET_CYCLES + INTEGRATE_CYCLES + SAMPLE_CYCLES;
    localparam int  LATENCY_CYCLES   = 2;
    localparam int  WATCHDOG_CYCLES  = 200000;
    localparam real CURRENT          = 200e-9;
    localparam real CAPACITANCE      = 1.5e-12;

    // The bench raises start on a falling clock edge, so the first rising edge
    // that samples it comes half a period later.
    localparam int  START_TO_PD = PERIOD / 2 + LATENCY_CYCLES * PERIOD;

    // --------------------------------------------------------------------------
    // Device and channel
    // --------------------------------------------------------------------------

    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic pd, pre, rst, sel, sample, busy;

    sequencer dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .start  (start),
        .pd     (pd),
        .pre    (pre),
        .rst    (rst),
        .sel    (sel),
        .sample (sample),
        .busy   (busy)
    );

    channel_model #(.CURRENT(CURRENT), .CAPACITANCE(CAPACITANCE)) channel (
        .pd     (pd),
        .pre    (pre),
        .rst    (rst),
        .sel    (sel),
        .sample (sample)
    );

    always #(PERIOD / 2) clk = ~clk;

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
    // Edge records
    // --------------------------------------------------------------------------

    time    pd_fall     = 0;
    time    pd_rise     = 0;
    time    pre_rise    = 0;
    time    pre_fall    = 0;
    time    rst_fall    = 0;
    time    rst_rise    = 0;
    time    sel_rise    = 0;
    time    sel_fall    = 0;
    time    sample_rise = 0;
    time    sample_fall = 0;
    time    busy_rise   = 0;
    time    busy_fall   = 0;
    integer frames      = 0;
    integer strobes     = 0;
    integer gated_edges = 0;
    integer off_grid    = 0;
    integer illegal     = 0;
    integer strobe_run  = 0;

    always @(negedge pd) begin
        pd_fall = $time;
        frames  = frames + 1;
    end
    always @(posedge pd)     pd_rise  = $time;
    always @(posedge pre)    pre_rise = $time;
    always @(negedge pre)    pre_fall = $time;
    always @(negedge rst)    rst_fall = $time;
    always @(posedge rst)    rst_rise = $time;
    always @(posedge sel)    sel_rise = $time;
    always @(negedge sel)    sel_fall = $time;
    always @(negedge sample) sample_fall = $time;
    always @(posedge busy)   busy_rise   = $time;
    always @(negedge busy)   busy_fall   = $time;
    always @(posedge sample) begin
        sample_rise = $time;
        strobes     = strobes + 1;
    end

    always @(posedge dut.gated_clock) gated_edges = gated_edges + 1;

    // registered outputs move only on a rising clock edge, except on reset
    always @(pd or pre or rst or sel or sample or busy)
        if (rst_n === 1'b1 && $time % PERIOD != PERIOD / 2) begin
            off_grid = off_grid + 1;
            $display("FAIL %0t ns: an output moved between clock edges", $time);
        end

    // legal phase vectors and a one-cycle strobe
    always @(negedge clk)
        if (rst_n === 1'b1) begin
            case ({pd, pre, rst, sel})
                4'b1010, 4'b0111, 4'b0011, 4'b0001, 4'b0000: ;
                default: begin
                    illegal = illegal + 1;
                    $display("FAIL %0t ns: illegal outputs pd pre rst sel = %b", $time, {pd, pre, rst, sel});
                end
            endcase

            if (busy !== ~pd) begin
                illegal = illegal + 1;
                $display("FAIL %0t ns: busy = %b with pd = %b", $time, busy, pd);
            end

            strobe_run = sample === 1'b1 ? strobe_run + 1 : 0;
            if (sample !== 1'b0 && ({pd, pre, rst, sel} !== 4'b0000 || strobe_run > 1)) begin
                illegal = illegal + 1;
                $display("FAIL %0t ns: sample strobe outside the sample phase or wider than a cycle", $time);
            end
        end

    // --------------------------------------------------------------------------
    // Stimulus and frame checks
    // --------------------------------------------------------------------------

    time    start_time;
    integer frames_before;
    integer strobes_before;
    integer edges_before;
    integer samples_before;
    integer violations_before;

    task automatic snapshot;
        frames_before     = frames;
        strobes_before    = strobes;
        edges_before      = gated_edges;
        samples_before    = channel.samples;
        violations_before = channel.violations;
    endtask

    task automatic pulse_start(input int high_cycles, output time raised);
        @(negedge clk);
        start  = 1'b1;
        raised = $time;
        repeat (high_cycles) @(negedge clk);
        start = 1'b0;
    endtask

    // Waits to a given time. Callers aim at a rising edge, so that the next
    // falling edge is never a race.
    task automatic wait_until(input time moment);
        if (moment > $time) #(moment - $time);
    endtask

    task automatic check_sleep(input string name);
        check(pd === 1'b1,     {name, ": pd is not at its sleep value 1"});
        check(pre === 1'b0,    {name, ": pre is not at its sleep value 0"});
        check(rst === 1'b1,    {name, ": rst is not at its sleep value 1"});
        check(sel === 1'b0,    {name, ": sel is not at its sleep value 0"});
        check(sample === 1'b0, {name, ": sample is not at its sleep value 0"});
        check(busy === 1'b0,   {name, ": busy is not at its sleep value 0"});
    endtask

    // Sleep must hold for the given cycles with the gated clock stopped.
    task automatic quiet_sleep(input string name, input int cycles);
        integer edges;
        integer started;
        bit     asleep;

        edges   = gated_edges;
        started = frames;
        asleep  = 1'b1;
        repeat (cycles) begin
            @(negedge clk);
            if (pd !== 1'b1) asleep = 1'b0;
        end
        check(gated_edges == edges, {name, ": the gated clock toggled in sleep"});
        check(frames == started,    {name, ": a frame started without a new start edge"});
        check(asleep,               {name, ": pd left its sleep value"});
    endtask

    // Waits for the frame begun by a start raised at the given time.
    task automatic wait_frame(input string name, input time raised, output bit ended);
        bit began;

        began = 1'b0;
        for (int n = 0; n < LATENCY_CYCLES + 4 && !began; n++) begin
            @(posedge clk);
            #1 began = pd_fall > raised;
        end
        check(began, {name, ": pd never fell after start"});

        ended = 1'b0;
        for (int n = 0; n < FRAME_CYCLES + 4 && began && !ended; n++) begin
            @(posedge clk);
            #1 ended = pd_rise > pd_fall;
        end
        if (began) check(ended, {name, ": the frame never returned to sleep"});
    endtask

    // Checks every phase edge of a finished frame against the fall of pd, and
    // the counters against the last snapshot.
    task automatic expect_frame(input string name, input time raised);
        bit  ended;
        real expected;

        wait_frame(name, raised, ended);
        if (ended) begin
            check(pd_fall - raised == START_TO_PD,
                  $sformatf("%s: pd fell %0d ns after start, expected %0d ns", name, pd_fall - raised, START_TO_PD));
            check(pre_rise == pd_fall, {name, ": pre did not rise with the fall of pd"});
            check(sel_rise == pd_fall, {name, ": sel did not rise with the fall of pd"});
            check(busy_rise == pd_fall, {name, ": busy did not rise with the fall of pd"});
            check(busy_fall == pd_rise, {name, ": busy did not fall with the rise of pd"});
            check(pre_fall - pd_fall == WAKE_CYCLES * PERIOD,
                  $sformatf("%s: wake lasted %0d cycles, expected %0d", name, (pre_fall - pd_fall) / PERIOD, WAKE_CYCLES));
            check(rst_fall - pre_fall == RESET_CYCLES * PERIOD,
                  $sformatf("%s: reset lasted %0d cycles, expected %0d", name, (rst_fall - pre_fall) / PERIOD, RESET_CYCLES));
            check(sel_fall - rst_fall == INTEGRATE_CYCLES * PERIOD,
                  $sformatf("%s: integration lasted %0d cycles, expected %0d", name, (sel_fall - rst_fall) / PERIOD, INTEGRATE_CYCLES));
            check(pd_rise - sel_fall == SAMPLE_CYCLES * PERIOD,
                  $sformatf("%s: sample lasted %0d cycles, expected %0d", name, (pd_rise - sel_fall) / PERIOD, SAMPLE_CYCLES));
            check(rst_rise == pd_rise, {name, ": rst did not rise with pd"});
            check(sample_rise == pd_rise - PERIOD, {name, ": the strobe is not in the last cycle of the sample phase"});
            check(sample_fall == pd_rise, {name, ": the strobe did not fall with the rise of pd"});
            check(strobes - strobes_before == 1,
                  $sformatf("%s: %0d strobes in the frame, expected 1", name, strobes - strobes_before));
            check(frames - frames_before == 1,
                  $sformatf("%s: %0d frames began, expected 1", name, frames - frames_before));
            check(gated_edges - edges_before == FRAME_CYCLES + 1,
                  $sformatf("%s: %0d gated clock edges, expected %0d", name, gated_edges - edges_before, FRAME_CYCLES + 1));

            expected = CURRENT * INTEGRATE_CYCLES * PERIOD * 1e-9 / CAPACITANCE;
            check(channel.samples - samples_before == 1, {name, ": the channel took no sample"});
            check(channel.sampled_voltage > expected * (1 - 1e-6) && channel.sampled_voltage < expected * (1 + 1e-6),
                  $sformatf("%s: sampled %0.4f V, expected %0.4f V", name, channel.sampled_voltage, expected));
            check(channel.violations == violations_before, {name, ": the channel model flagged the frame"});
        end
    endtask

    // Asserts rst_n a given number of cycles into a frame, 30 ns after a
    // clock edge, and checks the abort, the reset and the sleep after release.
    task automatic abort_frame(input string name, input int cycles_in);
        time    raised;
        integer edges;
        integer samples;
        integer strobes_then;

        if (cycles_in >= 0) begin
            snapshot();
            pulse_start(3, raised);
            wait_until(pd_fall + cycles_in * PERIOD + 30);
        end else begin
            repeat (10) @(negedge clk);
            #(PERIOD / 2 + 30);
        end

        samples      = channel.samples;
        strobes_then = strobes;
        rst_n        = 1'b0;
        #1 check_sleep({name, ", 1 ns after rst_n fell"});

        edges = gated_edges;
        repeat (20) @(negedge clk);
        check(gated_edges == edges, {name, ": the gated clock ran during reset"});
        check(channel.samples == samples && strobes == strobes_then, {name, ": a strobe came from the aborted frame"});
        check_sleep({name, ", 20 cycles into reset"});

        rst_n = 1'b1;
        quiet_sleep({name, ", after release"}, 300);

        snapshot();
        pulse_start(3, raised);
        expect_frame({name, ", next frame"}, raised);
    endtask

    // --------------------------------------------------------------------------
    // Test sequence
    // --------------------------------------------------------------------------

    time raised;
    time raised_next;
    time first_rise;

    initial begin
        $timeformat(-9, 0, "", 0);

        // reset and sleep
        repeat (5) @(negedge clk);
        check_sleep("in reset");
        rst_n = 1'b1;
        quiet_sleep("after reset", 100);
        check_sleep("after reset");

        // single frame
        snapshot();
        pulse_start(3, raised);
        expect_frame("first frame", raised);
        quiet_sleep("after the first frame", 500);

        // start during each phase
        for (int phase = 0; phase < 4; phase++) begin
            int    offset;
            string name;
            case (phase)
                0:       begin offset = 100;                                name = "start in wake";      end
                1:       begin offset = WAKE_CYCLES + RESET_CYCLES / 2;     name = "start in reset";     end
                2:       begin offset = WAKE_CYCLES + RESET_CYCLES + 40;    name = "start in integrate"; end
                default: begin offset = FRAME_CYCLES - SAMPLE_CYCLES + 8;   name = "start in sample";    end
            endcase
            snapshot();
            pulse_start(3, raised);
            wait_until(pd_fall + offset * PERIOD);
            pulse_start(3, raised_next);
            expect_frame(name, raised);
            quiet_sleep({name, ", no queued frame"}, FRAME_CYCLES + 200);
        end

        // A start edge reaching the phase register in the last sample cycle
        // is dropped with the frame.
        snapshot();
        pulse_start(3, raised);
        wait_until(pd_fall + (FRAME_CYCLES - 3) * PERIOD);
        pulse_start(3, raised_next);
        expect_frame("start in the last sample cycle", raised);
        quiet_sleep("start in the last sample cycle, no queued frame", FRAME_CYCLES + 200);

        // back-to-back frames, one sleep cycle apart
        snapshot();
        pulse_start(3, raised);
        wait_until(pd_fall + (FRAME_CYCLES - 2) * PERIOD);
        @(negedge clk);
        start       = 1'b1;
        raised_next = $time;
        expect_frame("back-to-back, first", raised);
        first_rise = pd_rise;
        snapshot();
        repeat (2) @(negedge clk);
        start = 1'b0;
        expect_frame("back-to-back, second", raised_next);
        check(pd_fall - first_rise == PERIOD,
              $sformatf("back-to-back: %0d ns of sleep between frames, expected %0d", pd_fall - first_rise, PERIOD));
        quiet_sleep("after back-to-back frames", 500);

        // start held high
        snapshot();
        @(negedge clk);
        start  = 1'b1;
        raised = $time;
        expect_frame("start held high", raised);
        quiet_sleep("start held high, no second frame", 3000);
        @(negedge clk);
        start = 1'b0;
        repeat (5) @(negedge clk);
        snapshot();
        pulse_start(3, raised);
        expect_frame("start low, then high again", raised);

        // rst_n in each phase
        abort_frame("rst_n in sleep", -1);
        abort_frame("rst_n in wake", 120);
        abort_frame("rst_n in reset", WAKE_CYCLES + RESET_CYCLES / 2 + 50);
        abort_frame("rst_n in integrate", WAKE_CYCLES + RESET_CYCLES + 50);
        abort_frame("rst_n in sample", FRAME_CYCLES - SAMPLE_CYCLES + 10);
        abort_frame("rst_n in the strobe cycle", FRAME_CYCLES - 1);

        // start raised in reset and held through its release
        @(negedge clk);
        rst_n = 1'b0;
        repeat (5) @(negedge clk);
        start = 1'b1;
        repeat (10) @(negedge clk);
        rst_n = 1'b1;
        quiet_sleep("start held through reset", 500);
        start = 1'b0;

        // The synchronised release lets the first start through when it is
        // sampled low at the third rising edge after rst_n rises.
        rst_n = 1'b0;
        repeat (10) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        snapshot();
        pulse_start(3, raised);
        expect_frame("start 3 cycles after the release of rst_n", raised);
        quiet_sleep("after the last frame", 500);

        // whole run
        check(off_grid == 0, $sformatf("%0d output edges between clock edges", off_grid));
        check(illegal == 0,  $sformatf("%0d cycles with illegal outputs", illegal));
        check(channel.violations == 0, $sformatf("%0d channel model violations", channel.violations));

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
