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
    // Load guard
    // --------------------------------------------------------------------------

    // hold comes from the frame clock domain. It clears the guard at once,
    // with no trim_clk edge, so a lone load edge during a frame is refused
    // even when trim_clk has stopped. The guard opens again on the second
    // rising trim_clk after hold falls. rst_n clears it too, so the first
    // edge after reset cannot load.
    logic block;
    logic load_meta;
    logic load_open;

    assign block = hold | !rst_n;

    always_ff @(posedge trim_clk or posedge block)
        if (block) {load_open, load_meta} <= 2'b00;
        else       {load_open, load_meta} <= {load_meta, 1'b1};

    // --------------------------------------------------------------------------
    // Shift chain and held code
    // --------------------------------------------------------------------------

    // The chain resets to the reset code too, so that a load of an unwritten
    // chain leaves the channel untrimmed.
    logic [4:0] chain;

    always_ff @(posedge trim_clk or negedge rst_n)
        if (!rst_n)          chain <= RESET_CODE;
        else if (!trim_load) chain <= {chain[3:0], trim_data};

    always_ff @(posedge trim_clk or negedge rst_n)
        if (!rst_n)                       trim_code <= RESET_CODE;
        else if (trim_load && load_open)  trim_code <= chain;

    assign trim_out = chain[4];

endmodule
