// ==============================================================================
// channel_model.sv : behavioural channel for the sequencer testbench
// ==============================================================================

`timescale 1ns / 1ps

module channel_model #(
    parameter real CURRENT     = 100e-9,
    parameter real CAPACITANCE = 1.5e-12
) (
    input logic pd,
    input logic pre,
    input logic rst,
    input logic sel,
    input logic sample
);

    // --------------------------------------------------------------------------
    // Settling times of the analog blocks, ns
    // --------------------------------------------------------------------------

    localparam real WAKE_NS   = 25000.0;
    localparam real SETTLE_NS = 31000.0;
    localparam real BUFFER_NS = 1900.0;

    // --------------------------------------------------------------------------
    // State
    // --------------------------------------------------------------------------

    real    charge;
    real    sampled_voltage;
    real    pd_fall_time;
    real    pre_fall_time;
    real    integrate_time;
    real    sel_fall_time;
    logic   integrating;
    logic   holding;
    integer samples;
    integer violations;

    logic   pd_last, pre_last, rst_last, sel_last, sample_last;

    initial begin
        charge         = 0.0;
        sampled_voltage = 0.0;
        pd_fall_time   = 0.0;
        pre_fall_time  = 0.0;
        integrate_time = 0.0;
        sel_fall_time  = 0.0;
        integrating    = 1'b0;
        holding        = 1'b0;
        samples        = 0;
        violations     = 0;
        {pd_last, pre_last, rst_last, sel_last, sample_last} = 5'bxxxxx;
    end

    function automatic bit fell(input logic previous, input logic present);
        return previous === 1'b1 && present === 1'b0;
    endfunction

    function automatic bit rose(input logic previous, input logic present);
        return previous === 1'b0 && present === 1'b1;
    endfunction

    task automatic violation(input string reason);
        violations = violations + 1;
        $display("channel: %0t ns: %s", $time, reason);
    endtask

    // --------------------------------------------------------------------------
    // Control edges
    // --------------------------------------------------------------------------

    // Edges that share a clock edge are judged together, 0.5 ns later, when
    // every control has settled. An abort to sleep is then seen with pd high.
    always @(pd or pre or rst or sel or sample) begin
        #0.5;

        // power-up
        if (fell(pd_last, pd)) pd_fall_time = $realtime;

        // preset release
        if (fell(pre_last, pre) && !pd && $realtime - pd_fall_time < WAKE_NS)
            violation($sformatf("pre fell %0.1f us after pd, less than 25 us",
                                ($realtime - pd_fall_time) / 1000.0));
        if (fell(pre_last, pre) && !pd) pre_fall_time = $realtime;

        // select closing
        if (rose(sel_last, sel) && !pd && !rst)
            violation("sel rose with the capacitor not held in reset");

        // start of integration
        if (fell(rst_last, rst)) begin
            if (pd || pre || !sel)
                violation("rst fell outside the settled, selected loop");
            else if ($realtime - pre_fall_time < SETTLE_NS)
                violation($sformatf("rst fell %0.1f us after pre, less than 31 us",
                                    ($realtime - pre_fall_time) / 1000.0));
            integrating    = 1'b1;
            integrate_time = $realtime;
        end

        // end of integration
        if (fell(sel_last, sel)) begin
            sel_fall_time = $realtime;
            if (rst && !pd)
                violation("sel fell while rst was still high, so nothing was integrated");
            if (integrating) begin
                charge      = CURRENT * ($realtime - integrate_time) * 1e-9;
                integrating = 1'b0;
                holding     = 1'b1;
            end
        end

        // capacitor short
        if (rose(rst_last, rst)) begin
            if (sel && !pd) violation("rst rose during integration");
            charge      = 0.0;
            integrating = 1'b0;
            holding     = 1'b0;
        end

        // sample strobe
        if (rose(sample_last, sample)) begin
            if (pd || rst || sel || !holding)
                violation("sample rose while the capacitor was not holding");
            else if ($realtime - sel_fall_time < BUFFER_NS)
                violation($sformatf("sample rose %0.1f us after sel fell, before the buffer settled",
                                    ($realtime - sel_fall_time) / 1000.0));
            sampled_voltage = charge / CAPACITANCE;
            samples         = samples + 1;
        end

        // power-down
        if (rose(pd_last, pd)) begin
            integrating = 1'b0;
            holding     = 1'b0;
        end

        {pd_last, pre_last, rst_last, sel_last, sample_last} = {pd, pre, rst, sel, sample};
    end

endmodule
