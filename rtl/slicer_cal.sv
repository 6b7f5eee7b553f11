// ----------------------------------------------------------------------------
// slicer_cal.sv    Offset calibration controller of the slice
// ----------------------------------------------------------------------------

module slicer_cal (
    input  logic       clk,
    input  logic       reset,
    input  logic       pd,
    input  logic       start,
    output logic       busy,
    input  logic       q,
    input  logic       load,
    input  logic [4:0] load_code,
    output logic [4:0] trim,
    output logic       trimh
);

    localparam logic [4:0] RESET_CODE   = 5'd16;
    localparam int         WAIT_STEPS   = 32;
    localparam int         DROPPED      = 3;
    localparam int         SEARCH_VOTES = 16;
    localparam int         FINAL_VOTES  = 256;
    localparam int         SEARCH_LAST  = DROPPED + SEARCH_VOTES - 1;
    localparam int         FINAL_LAST   = DROPPED + FINAL_VOTES - 1;
    localparam int         COPIES       = 6;

    // ------------------------------------------------------------------------
    // Root clock: pd synchroniser and gate enable
    // ------------------------------------------------------------------------

    // These registers sit on the clock net of the two gates, ahead of the
    // tree, so the gate enable leaves as early as the gate's own clock pin.
    // The stages hold "awake" so that reset clears them. The enable falls four
    // edges after the second stage, once the datapath has aborted, and rises
    // with it.
    logic       awake_meta, awake_sync, gate_enable;
    logic [2:0] awake_hold;

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            awake_meta  <= 1'b0;
            awake_sync  <= 1'b0;
            awake_hold  <= '0;
            gate_enable <= 1'b0;
        end else begin
            awake_meta  <= !pd;
            awake_sync  <= awake_meta;
            awake_hold  <= {awake_hold[1:0], 1'b0} | {3{awake_sync}};
            gate_enable <= awake_hold[2] || awake_sync;
        end

    // ------------------------------------------------------------------------
    // Clock gates
    // ------------------------------------------------------------------------

    // gclk stops in power-down and lclk never does. The two gates are the same
    // cell, so their trees start alike.
    logic gclk, lclk, tie_high;

    sky130_fd_sc_hd__conb_1 tie (
        .HI (tie_high),
        .LO ()
    );

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .GATE (gate_enable),
        .CLK  (clk),
        .GCLK (gclk)
    );

    sky130_fd_sc_hd__dlclkp_1 link_gate (
        .GATE (tie_high),
        .CLK  (clk),
        .GCLK (lclk)
    );

    // ------------------------------------------------------------------------
    // Half-rate enable
    // ------------------------------------------------------------------------

    // step is high ahead of every other gated edge, where the datapath
    // registers load. Each copy toggles on its own and drives a few of them,
    // so the enable needs no fan-out tree. The copies are kit cells because
    // synthesis would merge equal registers.
    logic [COPIES-1:0] step_copy;
    logic              step;

    for (genvar index = 0; index < COPIES; index++) begin : step_enable
        sky130_fd_sc_hd__dfrtp_1 toggle (
            .CLK     (gclk),
            .D       (!step_copy[index]),
            .RESET_B (!reset),
            .Q       (step_copy[index])
        );
    end

    assign step = step_copy[0];

    // ------------------------------------------------------------------------
    // Start request and busy, on the clock that runs in power-down
    // ------------------------------------------------------------------------

    // A request that has waited through power-down (deferred) stays set until
    // its search begins, so pd during the wait after release restarts the
    // wait instead of dropping busy. Any other request clears once accepted.
    // busy falls one edge after running, when trim already holds the code.
    logic request, deferred, request_next, running, trial;

    assign request_next = start || (request && !(trial || (running && !deferred)));

    always_ff @(posedge lclk or posedge reset)
        if (reset) begin
            request  <= 1'b0;
            deferred <= 1'b0;
            busy     <= 1'b0;
        end else begin
            request  <= request_next;
            deferred <= request_next && (deferred || !awake_sync);
            busy     <= request_next || running;
        end

    // ------------------------------------------------------------------------
    // Load catch
    // ------------------------------------------------------------------------

    // load lasts one cycle, so it is caught at every gated edge and held until
    // the datapath takes it
    logic       load_caught;
    logic [4:0] code_caught;

    always_ff @(posedge gclk or posedge reset)
        if (reset) begin
            load_caught <= 1'b0;
            code_caught <= 5'd0;
        end else begin
            load_caught <= load || (load_caught && !step_copy[5]);
            if (load)
                code_caught <= load_code;
        end

    // ------------------------------------------------------------------------
    // Datapath inputs
    // ------------------------------------------------------------------------

    // Everything that reaches the datapath from a port or another clock passes
    // one of these registers, so only they have a one-cycle path. awake_seen
    // takes two samples of the synchroniser, so that a pd of one cycle is
    // never missed between two steps.
    logic       awake_seen, request_seen, load_seen, decision;
    logic [4:0] load_value;

    always_ff @(posedge gclk or posedge reset)
        if (reset) begin
            awake_seen   <= 1'b0;
            request_seen <= 1'b0;
            load_seen    <= 1'b0;
            load_value   <= 5'd0;
            decision     <= 1'b0;
        end else if (step_copy[0]) begin
            awake_seen   <= awake_sync && awake_hold[0];
            request_seen <= request;
            load_seen    <= load_caught;
            load_value   <= code_caught;
            decision     <= q;
        end

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------

    // A trial holds its code for 19 steps. The decision read at a step was
    // taken two edges earlier, so the first three come from windows at or
    // before the change and its second window, and are dropped. The other 16,
    // or 256 in the final trial, are the votes, and the last one is counted
    // with the outcome at the trial's final step.
    logic [8:0] count, ones, count_next, ones_next;
    logic [4:0] code, mask, saved, code_next, mask_next, result;
    logic       half, final_phase, zero_phase;
    logic       running_next, trial_next, half_next, final_next, zero_next;
    logic       vote, last_step, majority;

    assign vote      = trial && count >= DROPPED;
    assign last_step = count == (final_phase ? FINAL_LAST : SEARCH_LAST);
    assign majority  = final_phase ? ones + decision > FINAL_VOTES / 2
                                   : ones + decision > SEARCH_VOTES / 2;
    assign result    = majority ? code : code & ~mask;

    always_comb begin
        count_next   = count + 9'd1;
        ones_next    = ones + (vote && decision);
        code_next    = code;
        mask_next    = mask;
        running_next = running;
        trial_next   = trial;
        half_next    = half;
        final_next   = final_phase;
        zero_next    = zero_phase;

        if (!running) begin
            count_next = 9'd0;
            ones_next  = 9'd0;
            if (awake_seen && request_seen)
                running_next = 1'b1;
            else if (awake_seen && load_seen)
                code_next = load_value;

        // abort, ahead of any step
        end else if (!awake_seen) begin
            count_next   = 9'd0;
            ones_next    = 9'd0;
            code_next    = saved;
            running_next = 1'b0;
            trial_next   = 1'b0;
            half_next    = 1'b0;
            final_next   = 1'b0;
            zero_next    = 1'b0;

        // wait, then the MSB trial
        end else if (!trial) begin
            if (count == WAIT_STEPS - 1) begin
                count_next = 9'd0;
                ones_next  = 9'd0;
                code_next  = 5'b10000;
                mask_next  = 5'b10000;
                trial_next = 1'b1;
            end

        end else if (last_step) begin
            count_next = 9'd0;
            ones_next  = 9'd0;

            // zero above t(k) + u takes k + 1, saturated at 31
            if (final_phase) begin
                if (majority && code != 5'd31)
                    code_next = code + 5'd1;
                running_next = 1'b0;
                trial_next   = 1'b0;
                half_next    = 1'b0;
                final_next   = 1'b0;

            // crossing below code 0 stores 0 at once
            end else if (zero_phase) begin
                zero_next = 1'b0;
                if (majority) begin
                    half_next  = 1'b1;
                    final_next = 1'b1;
                end else begin
                    running_next = 1'b0;
                    trial_next   = 1'b0;
                end

            end else if (mask[0]) begin
                code_next = result;
                if (result == 5'd0)
                    zero_next = 1'b1;
                else begin
                    half_next  = 1'b1;
                    final_next = 1'b1;
                end

            end else begin
                code_next = result | (mask >> 1);
                mask_next = mask >> 1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Datapath registers
    // ------------------------------------------------------------------------

    // saved follows the code while idle, so it holds the code from before start
    always_ff @(posedge gclk or posedge reset)
        if (reset)
            count <= 9'd0;
        else if (step_copy[1])
            count <= count_next;

    always_ff @(posedge gclk or posedge reset)
        if (reset)
            ones <= 9'd0;
        else if (step_copy[2])
            ones <= ones_next;

    always_ff @(posedge gclk or posedge reset)
        if (reset) begin
            code  <= RESET_CODE;
            half  <= 1'b0;
            saved <= RESET_CODE;
        end else if (step_copy[3]) begin
            code  <= code_next;
            half  <= half_next;
            saved <= running ? saved : code;
        end

    always_ff @(posedge gclk or posedge reset)
        if (reset) begin
            running     <= 1'b0;
            trial       <= 1'b0;
            final_phase <= 1'b0;
            zero_phase  <= 1'b0;
            mask        <= 5'd0;
        end else if (step_copy[4]) begin
            running     <= running_next;
            trial       <= trial_next;
            final_phase <= final_next;
            zero_phase  <= zero_next;
            mask        <= mask_next;
        end

    assign trim  = code;
    assign trimh = half;

endmodule
