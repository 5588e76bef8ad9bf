// ==============================================================================
// sequencer.sv : frame sequencer of the CMI readout channel
// ==============================================================================

`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    output logic pd,
    output logic pre,
    output logic rst,
    output logic sel,
    output logic sample,
    output logic busy
);

    // --------------------------------------------------------------------------
    // Phase lengths in cycles of the 10 MHz clock
    // --------------------------------------------------------------------------

    localparam int WAKE_CYCLES      = 250;
    localparam int RESET_CYCLES     = 310;
    localparam int INTEGRATE_CYCLES = 80;
    localparam int SAMPLE_CYCLES    = 20;
    localparam int COUNT_WIDTH      = $clog2(RESET_CYCLES);

    typedef enum logic [2:0] {
        SLEEP     = 3'd0,
        WAKE      = 3'd1,
        RESET     = 3'd2,
        INTEGRATE = 3'd3,
        SAMPLE    = 3'd4
    } phase_t;

    // --------------------------------------------------------------------------
    // Free-running clock domain
    // --------------------------------------------------------------------------

    logic reset_meta;
    logic reset_n;
    logic start_meta;
    logic start_sync;
    logic start_last;
    logic start_edge;

    // reset synchroniser
    // rst_n clears every flop at once and puts every output at its sleep
    // value. Its release reaches the rest of the logic two clock edges later.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_n, reset_meta} <= 2'b00;
        else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

    // start synchroniser and edge detector
    // pd falls two cycles after the clock edge that first samples start high.
    // A start held high runs one frame. These flops reset high, so start must
    // be sampled low after reset before a rising edge can begin a frame.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            start_meta <= 1'b1;
            start_sync <= 1'b1;
            start_last <= 1'b1;
        end else begin
            start_meta <= start;
            start_sync <= start_meta;
            start_last <= start_sync;
        end

    assign start_edge = start_sync & ~start_last;

    // --------------------------------------------------------------------------
    // Clock gate
    // --------------------------------------------------------------------------

    phase_t phase;
    logic   clock_enable;
    logic   gated_clock;

    assign clock_enable = (phase != SLEEP) | start_edge;

    clock_gate gate (
        .clk         (clk),
        .enable      (clock_enable),
        .gated_clock (gated_clock)
    );

    // --------------------------------------------------------------------------
    // Phase and count
    // --------------------------------------------------------------------------

    phase_t                 phase_next;
    logic [COUNT_WIDTH-1:0] count;
    logic [COUNT_WIDTH-1:0] count_next;
    logic [COUNT_WIDTH-1:0] count_last;

    always_comb
        case (phase)
            WAKE:      count_last = COUNT_WIDTH'(WAKE_CYCLES - 1);
            RESET:     count_last = COUNT_WIDTH'(RESET_CYCLES - 1);
            INTEGRATE: count_last = COUNT_WIDTH'(INTEGRATE_CYCLES - 1);
            SAMPLE:    count_last = COUNT_WIDTH'(SAMPLE_CYCLES - 1);
            default:   count_last = '0;
        endcase

    // A start edge is taken only in sleep. One that arrives during a frame,
    // up to its last sample cycle, is dropped and not queued.
    always_comb begin
        phase_next = phase;
        count_next = count + 1'b1;

        if (phase == SLEEP) begin
            count_next = '0;
            if (start_edge) phase_next = WAKE;
        end else if (count == count_last) begin
            count_next = '0;
            case (phase)
                WAKE:      phase_next = RESET;
                RESET:     phase_next = INTEGRATE;
                INTEGRATE: phase_next = SAMPLE;
                default:   phase_next = SLEEP;
            endcase
        end
    end

    // --------------------------------------------------------------------------
    // Gated registers and outputs
    // --------------------------------------------------------------------------

    // Every output is decoded from the next phase and registered, so rst and
    // sel fall on clock edges exactly INTEGRATE_CYCLES apart.
    always_ff @(posedge gated_clock or negedge reset_n)
        if (!reset_n) begin
            phase  <= SLEEP;
            count  <= '0;
            pd     <= 1'b1;
            pre    <= 1'b0;
            rst    <= 1'b1;
            sel    <= 1'b0;
            sample <= 1'b0;
            busy   <= 1'b0;
        end else begin
            phase  <= phase_next;
            count  <= count_next;
            pd     <= phase_next == SLEEP;
            pre    <= phase_next == WAKE;
            rst    <= phase_next == SLEEP || phase_next == WAKE || phase_next == RESET;
            sel    <= phase_next == WAKE || phase_next == RESET || phase_next == INTEGRATE;
            sample <= phase_next == SAMPLE && count_next == COUNT_WIDTH'(SAMPLE_CYCLES - 1);
            busy   <= phase_next != SLEEP;
        end

endmodule
