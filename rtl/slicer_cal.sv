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
    localparam int         WAIT_CYCLES  = 64;
    localparam int         DISCARD      = 2;
    localparam int         SEARCH_VOTES = 16;
    localparam int         FINAL_VOTES  = 256;

    // ------------------------------------------------------------------------
    // Edge counter states
    // ------------------------------------------------------------------------

    // The edge counter is a 9-bit linear-feedback shift register. XNOR
    // feedback keeps the cleared state 0 on the sequence.
    function automatic logic [8:0] advance(logic [8:0] value);
        return {value[7:0], !(value[8] ^ value[4])};
    endfunction

    function automatic logic [8:0] position(int edges);
        logic [8:0] value;
        value = 9'd0;
        for (int index = 0; index < edges; index++)
            value = advance(value);
        return value;
    endfunction

    // Bits that tell the state after the given edges from every other state
    // of the first span + 1. A compare on them holds only inside that span.
    function automatic logic [8:0] telling(int edges, int span);
        logic [8:0] target, bits, fewer, value;
        logic       alone;
        target = position(edges);
        bits   = '1;
        for (int index = 0; index < 9; index++) begin
            fewer  = bits & ~(9'd1 << index);
            alone  = 1'b1;
            value  = 9'd0;
            for (int other = 0; other <= span; other++) begin
                if (other != edges && (value & fewer) == (target & fewer))
                    alone = 1'b0;
                value = advance(value);
            end
            if (alone)
                bits = fewer;
        end
        return bits;
    endfunction

    // Each span end is compared two edges ahead, so the flag that ends it is
    // a flip-flop one edge ahead.
    localparam int         WAIT_EDGE   = WAIT_CYCLES - 3;
    localparam int         SEARCH_EDGE = DISCARD + SEARCH_VOTES - 4;
    localparam int         FINAL_EDGE  = DISCARD + FINAL_VOTES - 4;
    localparam logic [8:0] WAIT_BITS   = telling(WAIT_EDGE, WAIT_CYCLES - 1);
    localparam logic [8:0] SEARCH_BITS = telling(SEARCH_EDGE, WAIT_CYCLES - 1);
    localparam logic [8:0] FINAL_BITS  = telling(FINAL_EDGE, DISCARD + FINAL_VOTES - 1);
    localparam logic [8:0] WAIT_STATE   = position(WAIT_EDGE) & WAIT_BITS;
    localparam logic [8:0] SEARCH_STATE = position(SEARCH_EDGE) & SEARCH_BITS;
    localparam logic [8:0] FINAL_STATE  = position(FINAL_EDGE) & FINAL_BITS;

    // ------------------------------------------------------------------------
    // Free-running clock domain
    // ------------------------------------------------------------------------

    // pd synchroniser, and the gate closed one cycle after the edge that sees
    // it. The stages hold "awake" so that reset clears them, because the kit's
    // set flip-flops are too slow for the gate enable at the slow corner.
    logic awake_meta, awake_sync, gate_on, gate_enable, pd_sync, gate_off;

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            awake_meta <= 1'b0;
            awake_sync <= 1'b0;
            gate_on    <= 1'b0;
        end else begin
            awake_meta <= !pd;
            awake_sync <= awake_meta;
            gate_on    <= awake_sync;
        end

    // The gate enable has a flip-flop of its own next to the gate, because
    // the tree delays the registers' clock behind the gate's, which leaves
    // the enable little more than a clock-to-Q.
    sky130_fd_sc_hd__dfrtp_1 gate_stage (
        .CLK     (clk),
        .D       (awake_sync),
        .RESET_B (!reset),
        .Q       (gate_enable)
    );

    // The gated logic reads a copy of the second stage, a kit flip-flop that
    // synthesis cannot merge, so that the stage drives only a few gates. The
    // first stage has no copy, because two copies could resolve pd apart.
    logic awake_sync_copy, pd_seen;

    sky130_fd_sc_hd__dfrtp_1 sync_copy (
        .CLK (clk), .D (awake_meta), .RESET_B (!reset), .Q (awake_sync_copy)
    );

    assign pd_sync  = !awake_sync;
    assign pd_seen  = !awake_sync_copy;
    assign gate_off = !gate_on;

    // start request, held through power-down
    logic request, request_next, deferred, deferred_next, accept, running, trial;
    logic keep_started, keep_idle, defer, running_link, trial_link;

    // running_link and trial_link are copies of running and trial for this
    // logic, for fanout
    assign accept = !running_link && request && !pd_sync && !gate_off;

    // A request that has waited through power-down stays set until its search
    // begins, so pd during the wait that follows release restarts the wait at
    // the next release instead of dropping busy. start is late, so it picks
    // between the two outcomes at the last gate.
    assign keep_idle     = !trial_link && request && !(accept && !deferred);
    assign keep_started  = !trial_link && !(accept && !deferred) && (request || !running_link);
    assign defer         = deferred || pd_sync || gate_off;
    assign request_next  = start ? keep_started : keep_idle;
    assign deferred_next = start ? keep_started && defer : keep_idle && defer;

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            request  <= 1'b0;
            deferred <= 1'b0;
        end else begin
            request  <= request_next;
            deferred <= deferred_next;
        end

    // copies of request for busy and for the gated logic
    logic request_busy, request_copy;

    sky130_fd_sc_hd__dfrtp_1 busy_copy (
        .CLK (clk), .D (request_next), .RESET_B (!reset), .Q (request_busy)
    );

    sky130_fd_sc_hd__dfrtp_1 state_copy (
        .CLK (clk), .D (request_next), .RESET_B (!reset), .Q (request_copy)
    );

    // ------------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------------

    logic gclk;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .GATE (gate_enable),
        .CLK  (clk),
        .GCLK (gclk)
    );

    // ------------------------------------------------------------------------
    // Trial position
    // ------------------------------------------------------------------------

    // step marks the edge that ends the wait or a trial. The span flags and
    // step take the synchroniser's first stage, which the second stage passes
    // on at the next edge, so pd is low at a step and at the edge before it,
    // and no flag is left set by an abort. The counter runs only while busy.
    logic [8:0]         count;
    logic [DISCARD-1:0] settling;
    logic               final_phase, zero_phase, step, step_next, counting;
    logic               wait_end, search_end, final_end, span_end;
    logic [2:0]         running_copy;
    logic               step_copy, trial_copy, final_copy;

    assign step_next = awake_meta && (span_end || wait_end);

    always_ff @(posedge gclk or posedge reset)
        if (reset) begin
            count      <= 9'd0;
            settling   <= '0;
            wait_end   <= 1'b0;
            search_end <= 1'b0;
            final_end  <= 1'b0;
            span_end   <= 1'b0;
            step       <= 1'b0;
            counting   <= 1'b0;
        end else begin
            count      <= (running_copy[0] && !step_copy) ? advance(count) : 9'd0;
            settling   <= {settling, step};
            wait_end   <= running && !trial && !pd_seen && awake_meta
                          && (count & WAIT_BITS) == WAIT_STATE;
            search_end <= (count & SEARCH_BITS) == SEARCH_STATE;
            final_end  <= (count & FINAL_BITS) == FINAL_STATE;
            span_end   <= trial && !pd_seen && awake_meta && (final_phase ? final_end : search_end);
            step       <= step_next;
            counting   <= trial && !pd_seen && (settling[DISCARD-1] || (counting && !span_end));
        end

    // ------------------------------------------------------------------------
    // Outcomes
    // ------------------------------------------------------------------------

    // The code is held with bit 4 inverted, so that it resets to zero like
    // every other register, because the kit's set flip-flops are slow.
    logic [4:0] code, code_held, saved, saved_held, mask;
    logic       half, going;

    assign code  = code_held ^ RESET_CODE;
    assign saved = saved_held ^ RESET_CODE;

    // going is a copy of running that drives only busy
    assign busy = going || request_busy;

    // Outcome of the step for either majority, as {zero, final, going, half,
    // code}. The result so far is the code less the trial's bit, and in the
    // final trial the code is the result. code, mask and the phase hold still
    // through a trial, and the votes reach the outcomes only from its fourth
    // edge, so code_up, the code plus one, and result_zero are registered
    // first. Through the wait both hold the first trial.
    localparam logic [8:0] FIRST_TRIAL = {1'b0, 1'b0, 1'b1, 1'b0, 5'b10000};

    logic [4:0] result, next_bit, code_up;
    logic       last_bit, result_zero;
    logic [8:0] outcome_above, outcome_below;

    assign result   = code & ~mask;
    assign next_bit = mask >> 1;
    assign last_bit = mask[0];

    always_ff @(posedge gclk or posedge reset)
        if (reset) begin
            code_up       <= 5'd0;
            result_zero   <= 1'b0;
            outcome_above <= 9'd0;
            outcome_below <= 9'd0;
        end else begin
            code_up     <= (code == 5'd31) ? code : code + 5'd1;
            // read only in the last search trial
            result_zero <= (code[4:1] == 4'd0);
            if (!trial_copy) begin
                outcome_above <= FIRST_TRIAL;
                outcome_below <= FIRST_TRIAL;
            end else begin
                outcome_above <= {1'b0,
                                  final_copy || zero_phase || last_bit,
                                  !final_copy,
                                  !final_copy && (zero_phase || last_bit),
                                  final_copy ? code_up : code | next_bit};
                outcome_below <= {!final_copy && !zero_phase && last_bit && result_zero,
                                  final_copy || zero_phase || (last_bit && !result_zero),
                                  !final_copy && !zero_phase,
                                  !final_copy && !zero_phase && last_bit && !result_zero,
                                  result | next_bit};
            end
        end

    // ------------------------------------------------------------------------
    // Votes
    // ------------------------------------------------------------------------

    // Every vote but the last two is counted one edge late, from vote_one, so
    // that q itself reaches only the late vote, the pick flags and the
    // registers that a step sets. Two Johnson counters of sixteen states
    // count the ones and start two ahead. In a search or code-0 trial each
    // one steps the high counter, in the final trial each sixteenth, so its
    // MSB reads "two short of half". Each late vote then shifts the outcome
    // down a chain: near half at one short, at half, over half. At the step
    // the two votes still out pick from it.
    logic [7:0] low_votes, high_votes;
    logic       vote_one, tallying, carry;
    logic [8:0] outcome_near, outcome_at_half, outcome_over_half;

    function automatic logic [7:0] johnson(logic [7:0] value);
        return {value[6:0], !value[7]};
    endfunction

    // far_next is the high counter's next MSB
    logic far_next;

    assign far_next = tallying && ((vote_one && carry) ? high_votes[6] : high_votes[7]);

    always_ff @(posedge gclk or posedge reset)
        if (reset) begin
            vote_one          <= 1'b0;
            tallying          <= 1'b0;
            low_votes         <= 8'd0;
            high_votes        <= 8'd0;
            carry             <= 1'b0;
        end else if (!tallying) begin
            vote_one          <= counting && q;
            tallying          <= counting;
            low_votes         <= final_copy ? 8'b00000011 : 8'd0;
            high_votes        <= final_copy ? 8'd0 : 8'b00000011;
            carry             <= !final_copy;
        end else begin
            vote_one <= counting && q;
            tallying <= counting;

            // the low counter reads 15 at 10000000 and 14 at 11000000
            if (vote_one)
                low_votes <= johnson(low_votes);
            if (vote_one && carry)
                high_votes <= johnson(high_votes);
            carry <= !final_copy
                     || (vote_one ? low_votes[6:5] == 2'b10 : low_votes[7:6] == 2'b10);
        end

    // Each register of the chain has copies of vote_one and tallying of its
    // own, and the first one a copy of the high counter's MSB, all kit
    // flip-flops that synthesis cannot merge, for fanout.
    logic [2:0] chain_one, chain_tally;
    logic       far_copy;

    sky130_fd_sc_hd__dfrtp_1 far_select (
        .CLK (gclk), .D (far_next), .RESET_B (!reset), .Q (far_copy)
    );

    for (genvar index = 0; index < 3; index++) begin : chain_select
        sky130_fd_sc_hd__dfrtp_1 one (
            .CLK (gclk), .D (counting && q), .RESET_B (!reset), .Q (chain_one[index])
        );
        sky130_fd_sc_hd__dfrtp_1 tally (
            .CLK (gclk), .D (counting), .RESET_B (!reset), .Q (chain_tally[index])
        );
    end

    always_ff @(posedge gclk or posedge reset)
        if (reset) begin
            outcome_near      <= 9'd0;
            outcome_at_half   <= 9'd0;
            outcome_over_half <= 9'd0;
        end else begin
            if (!chain_tally[0])
                outcome_near <= outcome_below;
            else if (chain_one[0])
                outcome_near <= far_copy ? outcome_above : outcome_below;

            if (!chain_tally[1])
                outcome_at_half <= outcome_below;
            else if (chain_one[1])
                outcome_at_half <= outcome_near;

            if (!chain_tally[2])
                outcome_over_half <= outcome_below;
            else if (chain_one[2])
                outcome_over_half <= outcome_at_half;
        end

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------

    // The trial's bit stays while the threshold lies below zero, and zero
    // above t(k) + u takes k + 1, saturated at 31. A step sets the whole
    // state from the outcome that the votes still out pick, and an abort
    // clears it and puts back the code held before start. Both are known one
    // edge ahead, so one flip-flop each marks a step whose late vote is one
    // (near_pick), a step whose late vote is zero (at_pick), an abort, and
    // any of them (moving). At every other edge only a load or a start moves
    // the state.
    logic [8:0] if_one, if_zero, state_now;
    logic       near_pick, at_pick, moving, abort, accept_now;
    logic [1:0] near_copy, at_copy, moving_copy;

    // On the gated clock gate_on is always high, so this leaves it out.
    assign accept_now = request_copy && !pd_seen;
    assign state_now  = {zero_phase, final_phase, running || accept_now, half, code};

    // The code bits take the selects, the other bits copies of their own.
    assign if_one[4:0]  = ({5{near_pick}} & outcome_near[4:0])
                        | ({5{at_pick}} & outcome_at_half[4:0])
                        | ({5{!moving}} & code) | ({5{abort}} & saved);
    assign if_zero[4:0] = ({5{near_pick}} & outcome_at_half[4:0])
                        | ({5{at_pick}} & outcome_over_half[4:0])
                        | ({5{!moving}} & code) | ({5{abort}} & saved);
    assign if_one[8:5]  = ({4{near_copy[0]}} & outcome_near[8:5])
                        | ({4{at_copy[0]}} & outcome_at_half[8:5])
                        | ({4{!moving_copy[0]}} & state_now[8:5]);
    assign if_zero[8:5] = ({4{near_copy[0]}} & outcome_at_half[8:5])
                        | ({4{at_copy[0]}} & outcome_over_half[8:5])
                        | ({4{!moving_copy[0]}} & state_now[8:5]);

    // q and load arrive late, so each reaches the flip-flops through one or
    // two kit multiplexers that synthesis keeps in place. They invert, so
    // they take inverted inputs.
    logic [2:0] flag_next;
    logic [4:0] vote_held, code_next_held;
    logic [1:0] run_one, run_zero, run_next;
    logic       running_next, trial_next, load_open;

    assign run_one  = ({2{near_copy[1]}} & {2{outcome_near[6]}})
                    | ({2{at_copy[1]}} & {2{outcome_at_half[6]}})
                    | ({2{!moving_copy[1]}} & {running || accept_now, trial});
    assign run_zero = ({2{near_copy[1]}} & {2{outcome_at_half[6]}})
                    | ({2{at_copy[1]}} & {2{outcome_over_half[6]}})
                    | ({2{!moving_copy[1]}} & {running || accept_now, trial});

    // half, final and zero
    for (genvar index = 0; index < 3; index++) begin : flag_pick
        localparam int BIT = (index == 0) ? 5 : index + 6;

        sky130_fd_sc_hd__mux2i_1 pick (
            .A0 (!if_zero[BIT]),
            .A1 (!if_one[BIT]),
            .S  (q),
            .Y  (flag_next[index])
        );
    end

    for (genvar index = 0; index < 2; index++) begin : run_pick
        sky130_fd_sc_hd__mux2i_1 pick (
            .A0 (!run_zero[index]),
            .A1 (!run_one[index]),
            .S  (q),
            .Y  (run_next[index])
        );
    end

    assign load_open    = !running_copy[1] && !pd_seen && !request_copy;
    assign running_next = run_next[1];
    assign trial_next   = run_next[0];

    // The code is stored with bit 4 inverted, so the pair works on held codes.
    // Each bit has a load gate of its own, for fanout.
    for (genvar index = 0; index < 5; index++) begin : code_pick
        logic load_shut;

        sky130_fd_sc_hd__nand2_1 load_gate (
            .A (load),
            .B (load_open),
            .Y (load_shut)
        );

        sky130_fd_sc_hd__mux2i_1 vote (
            .A0 (if_zero[index] ^ RESET_CODE[index]),
            .A1 (if_one[index] ^ RESET_CODE[index]),
            .S  (q),
            .Y  (vote_held[index])
        );

        sky130_fd_sc_hd__mux2i_1 load_pick (
            .A0 (!(load_code[index] ^ RESET_CODE[index])),
            .A1 (vote_held[index]),
            .S  (load_shut),
            .Y  (code_next_held[index])
        );
    end

    // abort and moving take q at a kit multiplexer too, and each pick flag at
    // a kit gate of its own
    logic [2:0] near_next, at_next;
    logic       step_counting, abort_next, moving_next;

    assign step_counting = step_next && counting;

    for (genvar index = 0; index < 3; index++) begin : pick_gate
        sky130_fd_sc_hd__and2_1 near (
            .A (q), .B (step_counting), .X (near_next[index])
        );
        sky130_fd_sc_hd__a21oi_1 at (
            .A1 (q), .A2 (counting), .B1 (!step_next), .Y (at_next[index])
        );
    end

    sky130_fd_sc_hd__mux2i_1 abort_pick (
        .A0 (!(run_zero[1] && !awake_meta)),
        .A1 (!(run_one[1] && !awake_meta)),
        .S  (q),
        .Y  (abort_next)
    );

    sky130_fd_sc_hd__mux2i_1 moving_pick (
        .A0 (!(step_next || (run_zero[1] && !awake_meta))),
        .A1 (!(step_next || (run_one[1] && !awake_meta))),
        .S  (q),
        .Y  (moving_next)
    );

    for (genvar index = 0; index < 2; index++) begin : pick_copy
        sky130_fd_sc_hd__dfrtp_1 near (
            .CLK (gclk), .D (near_next[index + 1]), .RESET_B (!reset), .Q (near_copy[index])
        );
        sky130_fd_sc_hd__dfrtp_1 at (
            .CLK (gclk), .D (at_next[index + 1]), .RESET_B (!reset), .Q (at_copy[index])
        );
        sky130_fd_sc_hd__dfrtp_1 moving (
            .CLK (gclk), .D (moving_next), .RESET_B (!reset), .Q (moving_copy[index])
        );
    end

    // copies of running for the counter, saved, the load gate, busy and the
    // request logic, of step for the counter, of trial for the outcomes and
    // the request logic, and of final_phase for the outcomes and counters
    for (genvar index = 0; index < 3; index++) begin : running_fanout
        sky130_fd_sc_hd__dfrtp_1 copy (
            .CLK (gclk), .D (running_next), .RESET_B (!reset), .Q (running_copy[index])
        );
    end

    sky130_fd_sc_hd__dfrtp_1 step_fanout (
        .CLK (gclk), .D (step_next), .RESET_B (!reset), .Q (step_copy)
    );

    sky130_fd_sc_hd__dfrtp_1 trial_fanout (
        .CLK (gclk), .D (trial_next), .RESET_B (!reset), .Q (trial_copy)
    );

    sky130_fd_sc_hd__dfrtp_1 going_copy (
        .CLK (gclk), .D (running_next), .RESET_B (!reset), .Q (going)
    );

    sky130_fd_sc_hd__dfrtp_1 running_link_copy (
        .CLK (gclk), .D (running_next), .RESET_B (!reset), .Q (running_link)
    );

    sky130_fd_sc_hd__dfrtp_1 trial_link_copy (
        .CLK (gclk), .D (trial_next), .RESET_B (!reset), .Q (trial_link)
    );

    sky130_fd_sc_hd__dfrtp_1 final_fanout (
        .CLK (gclk), .D (flag_next[1]), .RESET_B (!reset), .Q (final_copy)
    );

    always_ff @(posedge gclk or posedge reset)
        if (reset) begin
            code_held   <= 5'd0;
            half        <= 1'b0;
            final_phase <= 1'b0;
            zero_phase  <= 1'b0;
            running     <= 1'b0;
            trial       <= 1'b0;
            near_pick   <= 1'b0;
            at_pick     <= 1'b0;
            abort       <= 1'b0;
            moving      <= 1'b0;
        end else begin
            code_held   <= code_next_held;
            {zero_phase, final_phase, half} <= flag_next;
            running     <= running_next;
            trial       <= trial_next;
            near_pick   <= near_next[0];
            at_pick     <= at_next[0];
            abort       <= abort_next;
            moving      <= moving_next;
        end

    // saved follows the code while idle, so it holds the code from before start
    always_ff @(posedge gclk or posedge reset)
        if (reset) begin
            saved_held <= 5'd0;
            mask       <= 5'd0;
        end else begin
            if (!running_copy[2])
                saved_held <= code_held;
            if (step)
                mask <= trial ? next_bit : 5'b10000;
        end

    // ------------------------------------------------------------------------
    // Outputs, passed while the clock is low
    // ------------------------------------------------------------------------

    // The code and trimh reach the slice through latches that are open while
    // the controller's clock is low, so they change on the falling edge, while
    // the integration nodes are precharged, and no flip-flop path is left with
    // half a period. The latches reset low, so they take the held code. They
    // read copies of code_held and half with no other load, so that the data
    // is there before the latches open.
    logic [5:0] held_next, held_in, held;

    assign held_next = {flag_next[0], code_next_held};

    for (genvar index = 0; index < 6; index++) begin : output_copy
        sky130_fd_sc_hd__dfrtp_1 copy (
            .CLK     (gclk),
            .D       (held_next[index]),
            .RESET_B (!reset),
            .Q       (held_in[index])
        );
    end

    for (genvar index = 0; index < 6; index++) begin : output_latch
        sky130_fd_sc_hd__dlrtn_1 latch (
            .D       (held_in[index]),
            .GATE_N  (gclk),
            .RESET_B (!reset),
            .Q       (held[index])
        );
    end

    assign trim  = held[4:0] ^ RESET_CODE;
    assign trimh = held[5];

endmodule
