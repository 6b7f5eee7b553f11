// ----------------------------------------------------------------------------
// slicer_cal_reset_tb.sv    Reset of the calibration controller
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module slicer_cal_reset_tb;

    localparam real PERIOD = 2.0;

    // one controller with the clock resting low, one with it resting high;
    // q is unknown, since nothing may sample it while pd is high
    logic       clock_low = 1'b0, clock_high = 1'b1, clock_on = 1'b0;
    logic       reset = 1'b0, pd = 1'b1, start = 1'b0, load = 1'b0;
    logic [4:0] load_code = 5'd0;
    logic       q = 1'bx;
    wire        busy_low, trimh_low, busy_high, trimh_high;
    wire  [4:0] trim_low, trim_high;

    always #(PERIOD / 2)
        if (clock_on) begin
            clock_low  = !clock_low;
            clock_high = !clock_high;
        end

    slicer_cal resting_low (
        .clk (clock_low), .reset (reset), .pd (pd), .start (start), .busy (busy_low), .q (q),
        .load (load), .load_code (load_code), .trim (trim_low), .trimh (trimh_low)
    );

    slicer_cal resting_high (
        .clk (clock_high), .reset (reset), .pd (pd), .start (start), .busy (busy_high), .q (q),
        .load (load), .load_code (load_code), .trim (trim_high), .trimh (trimh_high)
    );

    // ------------------------------------------------------------------------
    // Unknown output bits
    // ------------------------------------------------------------------------

    int unknown = 0, checks = 0;

    task automatic count(input string step);
        logic [13:0] outputs;
        int          found;
        outputs = {busy_low, trimh_low, trim_low, busy_high, trimh_high, trim_high};
        found = 0;
        for (int i = 0; i < 14; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                found = found + 1;
        if (found > 0)
            $display("FAIL %0s: %0d unknown output bits, clock low busy %b trimh %b trim %b, clock high busy %b trimh %b trim %b",
                     step, found, busy_low, trimh_low, trim_low, busy_high, trimh_high, trim_high);
        unknown = unknown + found;
        checks  = checks + 1;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        #5.0;
        reset = 1'b1;
        #5.0;
        count("reset asserted, pd high, no clock");
        reset = 1'b0;
        #5.0;
        count("reset released, pd high, no clock");

        clock_on = 1'b1;
        repeat (10) @(posedge clock_low);
        #(PERIOD / 4);
        count("clock running, pd high");

        @(posedge clock_low);
        #(PERIOD / 4);
        pd = 1'b0;
        repeat (10) @(posedge clock_low);
        #(PERIOD / 4);
        count("pd released, no start");

        $display("checks = %0d", checks);
        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
