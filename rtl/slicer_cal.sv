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

    // gclk stops in power-down and lclk runs whenever reset is low. The two
    // gates are the same cell, so their trees start alike. reset reaches
    // lclk's gate through its latch, so its release never cuts a pulse short.
    logic gclk, lclk;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .GATE (gate_enable),
        .CLK  (clk),
        .GCLK (gclk)
    );

    sky130_fd_sc_hd__dlclkp_1 link_gate (
        .GATE (!reset),
        .CLK  (clk),
        .GCLK (lclk)
    );

    // ------------------------------------------------------------------------
    // Half-rate enable
    // ------------------------------------------------------------------------

    // step is high ahead of every other gated edge, where the datapath
    // registers load. Each copy toggles on its own and drives a few of them,
    // so the enable needs no fan-out tree. The copies are kit cells because
    // synthesis would merge equal registers. A gated edge comes only while
    // gate_enable is high, so it takes no part in the toggle. It holds the
    // copies still in power-down, where a clock that rested high through
    // reset leaves the gate's latch, and so gclk, unknown in simulation.
    logic [COPIES-1:0] step_copy;
    logic              step;

    for (genvar index = 0; index < COPIES; index++) begin : step_enable
        sky130_fd_sc_hd__dfrtp_1 toggle (
            .CLK     (gclk),
            .D       (step_copy[index] ^ gate_enable),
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
            busy     <= start || request || running;
        end

    // ------------------------------------------------------------------------
    // Load catch
    // ------------------------------------------------------------------------

    // load lasts one cycle, so it is caught at every gated edge and held until
    // the datapath takes it
    logic       caught_load;
    logic [4:0] caught_code;

    always_ff @(posedge gclk or posedge reset)
        if (reset) begin
            caught_load <= 1'b0;
            caught_code <= 5'd0;
        end else begin
            caught_load <= load || (caught_load && !step_copy[5]);
            if (load)
                caught_code <= load_code;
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
    logic [8:0] inputs_loaded;

    slicer_cal_step #(.WIDTH (9)) inputs_step (
        .step   (step_copy[0]),
        .held   ({awake_seen, request_seen, load_seen, load_value, decision}),
        .next   ({awake_sync && awake_hold[0], request, caught_load, caught_code, q}),
        .loaded (inputs_loaded)
    );

    always_ff @(posedge gclk or posedge reset)
        if (reset)
            {awake_seen, request_seen, load_seen, load_value, decision} <= '0;
        else
            {awake_seen, request_seen, load_seen, load_value, decision} <= inputs_loaded;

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

    // step loads each register through a kit multiplexer at its input, where
    // synthesis cannot fold it into the next-state logic. The multiplexer has
    // one cycle and the logic behind it two. saved follows the code while
    // idle, so it holds the code from before start.
    logic [8:0]  count_loaded, ones_loaded, flags_loaded;
    logic [10:0] code_loaded;

    slicer_cal_step #(.WIDTH (9)) count_step (
        .step   (step_copy[1]),
        .held   (count),
        .next   (count_next),
        .loaded (count_loaded)
    );

    slicer_cal_step #(.WIDTH (9)) ones_step (
        .step   (step_copy[2]),
        .held   (ones),
        .next   (ones_next),
        .loaded (ones_loaded)
    );

    slicer_cal_step #(.WIDTH (11)) code_step (
        .step   (step_copy[3]),
        .held   ({code, half, saved}),
        .next   ({code_next, half_next, running ? saved : code}),
        .loaded (code_loaded)
    );

    slicer_cal_step #(.WIDTH (9)) flags_step (
        .step   (step_copy[4]),
        .held   ({running, trial, final_phase, zero_phase, mask}),
        .next   ({running_next, trial_next, final_next, zero_next, mask_next}),
        .loaded (flags_loaded)
    );

    always_ff @(posedge gclk or posedge reset)
        if (reset) begin
            count <= 9'd0;
            ones  <= 9'd0;
            {code, half, saved} <= {RESET_CODE, 1'b0, RESET_CODE};
            {running, trial, final_phase, zero_phase, mask} <= '0;
        end else begin
            count <= count_loaded;
            ones  <= ones_loaded;
            {code, half, saved} <= code_loaded;
            {running, trial, final_phase, zero_phase, mask} <= flags_loaded;
        end

    assign trim  = code;
    assign trimh = half;

endmodule

// ----------------------------------------------------------------------------
// Step multiplexers
// ----------------------------------------------------------------------------

module slicer_cal_step #(
    parameter int WIDTH = 1
) (
    input  logic             step,
    input  logic [WIDTH-1:0] held,
    input  logic [WIDTH-1:0] next,
    output logic [WIDTH-1:0] loaded
);

    for (genvar index = 0; index < WIDTH; index++) begin : bit_pick
        sky130_fd_sc_hd__mux2_1 pick (
            .A0 (held[index]),
            .A1 (next[index]),
            .S  (step),
            .X  (loaded[index])
        );
    end

endmodule
