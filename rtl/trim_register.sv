// ==============================================================================
// trim_register.sv : serial trim chain and held code of the bias DAC
// ==============================================================================

`timescale 1ns / 1ps

module trim_register (
    input  logic       trim_clk,
    input  logic       rst_n,
    input  logic       trim_data,
    input  logic       trim_load,
    input  logic       hold,
    output logic       trim_out,
    output logic [4:0] trim_code
);

    // The reset code is the untrimmed channel, half of the split current in
    // gn, so the core's detector bias is judged at it.
    localparam logic [4:0] RESET_CODE = 5'b10000;

    // --------------------------------------------------------------------------
    // Hold synchroniser
    // --------------------------------------------------------------------------

    // hold comes from the frame clock domain. It resets low, as the
    // sequencer's busy does.
    logic hold_meta;
    logic hold_sync;

    always_ff @(posedge trim_clk or negedge rst_n)
        if (!rst_n) {hold_sync, hold_meta} <= 2'b00;
        else        {hold_sync, hold_meta} <= {hold_meta, hold};

    // --------------------------------------------------------------------------
    // Shift chain and held code
    // --------------------------------------------------------------------------

    // rst_n is released without a synchroniser, so that the first trim_clk
    // edge after it already shifts. A release near that edge is harmless,
    // because every flop but the chain's first stage then has its reset
    // value on D (hold is busy, which the sequencer keeps low in reset).
    logic [4:0] chain;

    always_ff @(posedge trim_clk or negedge rst_n)
        if (!rst_n)          chain <= '0;
        else if (!trim_load) chain <= {chain[3:0], trim_data};

    always_ff @(posedge trim_clk or negedge rst_n)
        if (!rst_n)                       trim_code <= RESET_CODE;
        else if (trim_load && !hold_sync) trim_code <= chain;

    assign trim_out = chain[4];

endmodule
