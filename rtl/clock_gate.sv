// ==============================================================================
// clock_gate.sv : latch and AND clock gate
// ==============================================================================

`timescale 1ns / 1ps

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clock
);

    logic enable_latched;

    // The latch is open only while clk is low, so a change of enable takes
    // effect at the next rising edge and never clips a pulse.
    always_latch
        if (!clk) enable_latched <= enable;

    assign gated_clock = clk & enable_latched;

endmodule
