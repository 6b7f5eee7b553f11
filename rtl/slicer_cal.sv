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
    localparam int         COPIES       = 13;

    // ------------------------------------------------------------------------
    // Root clock: pd catch, synchroniser and gate enable
    // ------------------------------------------------------------------------

    // These registers sit on the clock net of the two gates, ahead of the
    // tree, so the gate enable leaves as early as the gate's own clock pin.
    // The stages hold "awake" so that reset clears them. The enable falls five
    // edges after the second stage, once the datapath has aborted, and rises
    // with it. Each stage of the hold chain is a NAND of inverted inputs,
    // because the kit's OR gate takes 0.7 ns at the slow corner.
    logic       pd_caught, awake_meta, awake_sync, gate_enable, gate_next;
    logic [3:0] awake_hold, hold_next;

    // pd sets the catch at once, so a pulse that ends between two edges still
    // reaches the synchroniser. The catch clears at the first edge after the
    // second stage has gone low, and pd holds it set for as long as it stays
    // high. Reset sets it too, so the synchroniser never samples an unknown.
    // Its release by pd can come at any phase of the clock, and the two stages
    // behind it resolve the edge.
    sky130_fd_sc_hd__dfstp_1 pd_catch (
        .CLK   (clk),
        .D     (pd_caught && awake_sync),
        .SET_B (!(pd || reset)),
        .Q     (pd_caught)
    );

    assign hold_next[0] = awake_sync;

    for (genvar index = 1; index < 4; index++) begin : hold_gate
        sky130_fd_sc_hd__nand2_1 stage (
            .A (!awake_hold[index - 1]),
            .B (!awake_sync),
            .Y (hold_next[index])
        );
    end

    sky130_fd_sc_hd__nand2_1 enable_gate (
        .A (!awake_hold[3]),
        .B (!awake_sync),
        .Y (gate_next)
    );

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            awake_meta  <= 1'b0;
            awake_sync  <= 1'b0;
            awake_hold  <= '0;
            gate_enable <= 1'b0;
        end else begin
            awake_meta  <= !pd_caught;
            awake_sync  <= awake_meta;
            awake_hold  <= hold_next;
            gate_enable <= gate_next;
        end

    // ------------------------------------------------------------------------
    // Clock gates
    // ------------------------------------------------------------------------

    // gclk stops in power-down and lclk runs whenever reset is low. reset
    // reaches lclk's gate through its latch, so its release never cuts a
    // pulse short.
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
    // registers load. Each copy toggles on its own and drives at most six of
    // them, so the enable needs no fan-out tree. The copies are kit cells because
    // synthesis would merge equal registers. They toggle only once gate_seen,
    // gclk's copy of the gate enable, is high, which it always is at a gated
    // edge but the first after reset. It holds the copies still through
    // reset, where a clock that rested high leaves the gate's latch, and so
    // gclk, unknown in simulation.
    logic [COPIES-1:0] step_copy;
    logic              step, gate_seen;

    always_ff @(posedge gclk or posedge reset)
        if (reset)
            gate_seen <= 1'b0;
        else
            gate_seen <= gate_enable;

    for (genvar index = 0; index < COPIES; index++) begin : step_enable
        sky130_fd_sc_hd__dfrtp_1 toggle (
            .CLK     (gclk),
            .D       (step_copy[index] ^ gate_seen),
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
    // busy falls two edges after running, when trim already holds the code.
    // lclk's tree holds six registers and gclk's about ninety, so lclk's edge
    // leads by about 0.3 ns at the slow corner. running and trial therefore
    // reach the request through copies on lclk, and start through NAND gates
    // of the kit, because its OR gates take 0.7 ns at that corner.
    logic request, deferred, running, trial, running_link, trial_link, awake_link;
    logic start_n, kept, kept_n, stay, kept_stay_n, start_stay_n;
    logic request_next, deferred_next, busy_next;

    assign start_n     = !start;
    assign kept        = request && !trial_link && (!running_link || deferred);
    assign kept_n      = !kept;
    assign stay        = deferred || !awake_link;
    assign kept_stay_n = !(kept && stay);

    sky130_fd_sc_hd__nand2_2 request_gate (
        .A (start_n),
        .B (kept_n),
        .Y (request_next)
    );

    sky130_fd_sc_hd__nand2_2 deferred_start (
        .A (start),
        .B (stay),
        .Y (start_stay_n)
    );

    sky130_fd_sc_hd__nand2_2 deferred_gate (
        .A (start_stay_n),
        .B (kept_stay_n),
        .Y (deferred_next)
    );

    sky130_fd_sc_hd__nand3_2 busy_gate (
        .A (start_n),
        .B (!request),
        .C (!running_link),
        .Y (busy_next)
    );

    always_ff @(posedge lclk or posedge reset)
        if (reset) begin
            request      <= 1'b0;
            deferred     <= 1'b0;
            busy         <= 1'b0;
            running_link <= 1'b0;
            trial_link   <= 1'b0;
            awake_link   <= 1'b0;
        end else begin
            request      <= request_next;
            deferred     <= deferred_next;
            busy         <= busy_next;
            running_link <= running;
            trial_link   <= trial;
            awake_link   <= awake_sync;
        end

    // ------------------------------------------------------------------------
    // Load catch
    // ------------------------------------------------------------------------

    // load lasts one cycle, so it is registered at the pins, caught at every
    // gated edge and held until the datapath takes it. awake_leaf takes the
    // synchroniser's second stage with its copy one edge older, so that a pd
    // of one cycle is never missed between two steps. It, awake_link and
    // gate_seen are the only registers behind the gates that the root net's
    // registers reach, so hold repair has a pin of its own for each.
    logic       load_in, caught_load, awake_leaf;
    logic [4:0] code_in, caught_code;

    always_ff @(posedge gclk or posedge reset)
        if (reset) begin
            awake_leaf  <= 1'b0;
            load_in     <= 1'b0;
            code_in     <= 5'd0;
            caught_load <= 1'b0;
            caught_code <= 5'd0;
        end else begin
            awake_leaf  <= awake_sync && awake_hold[0];
            load_in     <= load;
            code_in     <= load_code;
            caught_load <= load_in || (caught_load && !step_copy[12]);
            if (load_in)
                caught_code <= code_in;
        end

    // ------------------------------------------------------------------------
    // Datapath inputs
    // ------------------------------------------------------------------------

    // Everything that reaches the datapath from a port or another clock passes
    // one of these registers, so only they have a one-cycle path.
    logic       awake_seen, request_seen, load_seen, decision;
    logic [4:0] load_value;
    logic [8:0] inputs_loaded;

    slicer_cal_step #(.WIDTH (9), .COPIES (2)) inputs_step (
        .step   (step_copy[1:0]),
        .held   ({awake_seen, request_seen, load_seen, load_value, decision}),
        .next   ({awake_leaf, request, caught_load, caught_code, q}),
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
    logic [8:0] count, ones, count_next, ones_next, half_count;
    logic [4:0] code, mask, saved, code_next, mask_next, result;
    logic       half, final_phase, zero_phase;
    logic       running_next, trial_next, half_next, final_next, zero_next;
    logic       vote, counted, majority, result_zero;

    // Looked up one step ahead from registers that hold still through a
    // trial, so that the outcome at its final step takes only the last vote.
    // Each is stale for the first step of a trial, which is never its last.
    logic [4:0] code_up;
    logic       last_step, wait_end, above_half, at_half, lower_clear;
    logic [9:0] ahead_loaded;

    assign half_count = final_phase ? FINAL_VOTES / 2 : SEARCH_VOTES / 2;
    assign vote       = trial && count >= DROPPED;
    assign counted    = vote && decision;

    slicer_cal_step #(.WIDTH (10), .COPIES (2)) ahead_step (
        .step   (step_copy[11:10]),
        .held   ({code_up, last_step, wait_end, above_half, at_half, lower_clear}),
        .next   ({code == 5'd31 ? code : code + 5'd1,
                  count == (final_phase ? FINAL_LAST - 1 : SEARCH_LAST - 1),
                  count == WAIT_STEPS - 2,
                  ones > half_count || (ones == half_count && counted),
                  (ones == half_count && !counted) || (ones == half_count - 1 && counted),
                  code[4:1] == 4'd0}),
        .loaded (ahead_loaded)
    );

    always_ff @(posedge gclk or posedge reset)
        if (reset)
            {code_up, last_step, wait_end, above_half, at_half, lower_clear} <= '0;
        else
            {code_up, last_step, wait_end, above_half, at_half, lower_clear} <= ahead_loaded;

    assign majority    = above_half || (at_half && decision);
    assign result      = majority ? code : code & ~mask;
    assign result_zero = !majority && lower_clear;

    always_comb begin
        count_next   = count + 9'd1;
        ones_next    = ones + counted;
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
            if (wait_end) begin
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
                if (majority)
                    code_next = code_up;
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
                if (result_zero)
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

    slicer_cal_step #(.WIDTH (9), .COPIES (2)) count_step (
        .step   (step_copy[3:2]),
        .held   (count),
        .next   (count_next),
        .loaded (count_loaded)
    );

    slicer_cal_step #(.WIDTH (9), .COPIES (2)) ones_step (
        .step   (step_copy[5:4]),
        .held   (ones),
        .next   (ones_next),
        .loaded (ones_loaded)
    );

    slicer_cal_step #(.WIDTH (11), .COPIES (2)) code_step (
        .step   (step_copy[7:6]),
        .held   ({code, half, saved}),
        .next   ({code_next, half_next, running ? saved : code}),
        .loaded (code_loaded)
    );

    slicer_cal_step #(.WIDTH (9), .COPIES (2)) flags_step (
        .step   (step_copy[9:8]),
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
    parameter int WIDTH  = 1,
    parameter int COPIES = 1
) (
    input  logic [COPIES-1:0] step,
    input  logic [WIDTH-1:0]  held,
    input  logic [WIDTH-1:0]  next,
    output logic [WIDTH-1:0]  loaded
);

    // The bits share the copies of step evenly. The inverting multiplexer
    // takes 0.36 ns from its select at the slow corner against 0.6 ns for the
    // plain one, so its inputs are inverted.
    for (genvar index = 0; index < WIDTH; index++) begin : bit_pick
        sky130_fd_sc_hd__mux2i_1 pick (
            .A0 (!held[index]),
            .A1 (!next[index]),
            .S  (step[index * COPIES / WIDTH]),
            .Y  (loaded[index])
        );
    end

endmodule
