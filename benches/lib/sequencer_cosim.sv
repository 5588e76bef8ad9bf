// ==============================================================================
// sequencer_cosim.sv : sequencer with vector ports for d_cosim
// ==============================================================================

`timescale 1ns / 1ps

// d_cosim maps its node lists onto the bits of these two vectors, first node
// on the highest bit, so the order below is the order of the node lists.
module sequencer_cosim (
    input  logic [2:0] controls,
    output logic [5:0] phases
);

    sequencer core (
        .clk    (controls[2]),
        .rst_n  (controls[1]),
        .start  (controls[0]),
        .pd     (phases[5]),
        .pre    (phases[4]),
        .rst    (phases[3]),
        .sel    (phases[2]),
        .sample (phases[1]),
        .busy   (phases[0])
    );

endmodule
