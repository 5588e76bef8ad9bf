// ==============================================================================
// column_logic.sv : frame sequencer and bias trim register of a column
// ==============================================================================

`timescale 1ns / 1ps

module column_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    output logic       pd,
    output logic       pre,
    output logic       rst,
    output logic       sel,
    output logic       sample,
    output logic       busy,
    input  logic       trim_clk,
    input  logic       trim_data,
    input  logic       trim_load,
    output logic       trim_out,
    output logic [4:0] trim_code
);

    sequencer frame (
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

    // The code may not change while a frame runs.
    trim_register trim (
        .trim_clk  (trim_clk),
        .rst_n     (rst_n),
        .trim_data (trim_data),
        .trim_load (trim_load),
        .hold      (busy),
        .trim_out  (trim_out),
        .trim_code (trim_code)
    );

endmodule
