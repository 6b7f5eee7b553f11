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

    typedef enum logic [1:0] {IDLE, WAIT, TRIAL} state_t;
    typedef enum logic [1:0] {SEARCH, ZERO, FINAL} phase_t;

    // ------------------------------------------------------------------------
    // Free-running clock domain
    // ------------------------------------------------------------------------

    // pd synchroniser, and the gate closed one cycle after the edge that sees
    // it. The stages hold "awake" so that reset clears them, because the kit's
    // set flip-flops are too slow for the gate enable at the slow corner.
    logic awake_meta, awake_sync, gate_on, pd_sync, gate_off;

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

    assign pd_sync  = !awake_sync;
    assign gate_off = !gate_on;

    // start request, held through power-down
    logic   request, request_next, deferred, accept, running;
    state_t state;

    assign accept = (state == IDLE) && request && !pd_sync && !gate_off;

    // A request that has waited through power-down stays set until its search
    // begins, so pd during the wait that follows release restarts the wait at
    // the next release instead of dropping busy.
    always_comb
        if (state == TRIAL)
            request_next = 1'b0;
        else if (accept && !deferred)
            request_next = 1'b0;
        else if (start && !running)
            request_next = 1'b1;
        else
            request_next = request;

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            request  <= 1'b0;
            deferred <= 1'b0;
        end else begin
            request  <= request_next;
            deferred <= request_next && (deferred || pd_sync || gate_off);
        end

    // ------------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------------

    logic gclk;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .GATE (gate_on),
        .CLK  (clk),
        .GCLK (gclk)
    );

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------

    phase_t     phase;
    logic [4:0] code, saved, result;
    logic [2:0] bit_index;
    logic [8:0] count, ones;
    logic       half;

    assign running = (state != IDLE);
    assign busy    = running || request;

    // Vote window of the trial in progress. Its flags are set one edge ahead,
    // and the last vote picks between majorities taken on the votes before it,
    // so q passes only two multiplexers to the code register.
    logic [8:0] window_end, half_votes;
    logic       counted, last_vote, at_half, over_half, above;

    assign window_end = (phase == FINAL) ? 9'(DISCARD + FINAL_VOTES - 2) : 9'(DISCARD + SEARCH_VOTES - 2);
    assign half_votes = (phase == FINAL) ? 9'(FINAL_VOTES / 2) : 9'(SEARCH_VOTES / 2);
    assign at_half    = (ones >= half_votes);
    assign over_half  = (ones > half_votes);
    assign above      = q ? at_half : over_half;

    // next codes of the search, with the trial's bit kept or cleared
    logic [4:0] next_kept, next_cleared, result_up;

    function automatic logic [4:0] with_bit(logic [4:0] value, logic [2:0] index);
        return value | (5'd1 << index);
    endfunction

    assign next_kept    = with_bit(code, bit_index - 3'd1);
    assign next_cleared = with_bit(result, bit_index - 3'd1);
    assign result_up    = (result == 5'd31) ? result : result + 5'd1;

    always_ff @(posedge gclk or posedge reset)
        if (reset) begin
            state     <= IDLE;
            phase     <= SEARCH;
            code      <= RESET_CODE;
            saved     <= RESET_CODE;
            result    <= 5'd0;
            bit_index <= 3'd4;
            count     <= 9'd0;
            ones      <= 9'd0;
            counted   <= 1'b0;
            last_vote <= 1'b0;
            half      <= 1'b0;
        end else if (pd_sync) begin
            // abandon, back to the code held before start
            if (running)
                code <= saved;
            state     <= IDLE;
            counted   <= 1'b0;
            last_vote <= 1'b0;
            half      <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (accept) begin
                        state <= WAIT;
                        saved <= code;
                        count <= 9'd0;
                    end else if (load) begin
                        code <= load_code;
                    end

                WAIT: begin
                    counted   <= 1'b0;
                    last_vote <= 1'b0;
                    if (count == 9'(WAIT_CYCLES - 1)) begin
                        state     <= TRIAL;
                        phase     <= SEARCH;
                        result    <= 5'd0;
                        bit_index <= 3'd4;
                        code      <= with_bit(5'd0, 3'd4);
                        count     <= 9'd0;
                        ones      <= 9'd0;
                    end else begin
                        count <= count + 9'd1;
                    end
                end

                TRIAL: begin
                    last_vote <= (count == window_end);
                    counted   <= (count == 9'(DISCARD - 1)) || (counted && !last_vote);

                    if (!last_vote) begin
                        count <= count + 9'd1;
                        if (counted)
                            ones <= ones + 9'(q);
                    end else begin
                        count <= 9'd0;
                        ones  <= 9'd0;
                        case (phase)
                            SEARCH:
                                // the trial's bit stays while the threshold lies below zero
                                if (bit_index != 3'd0) begin
                                    result    <= above ? code : result;
                                    bit_index <= bit_index - 3'd1;
                                    code      <= above ? next_kept : next_cleared;
                                end else if (!above && result == 5'd0) begin
                                    phase <= ZERO;
                                    code  <= 5'd0;
                                end else begin
                                    result <= above ? code : result;
                                    phase  <= FINAL;
                                    code   <= above ? code : result;
                                    half   <= 1'b1;
                                end

                            ZERO:
                                if (above) begin
                                    phase <= FINAL;
                                    half  <= 1'b1;
                                end else begin
                                    state <= IDLE;
                                end

                            default: begin
                                // zero above t(k) + u takes k + 1, saturated at 31
                                code  <= above ? result_up : result;
                                half  <= 1'b0;
                                state <= IDLE;
                            end
                        endcase
                    end
                end

                default:
                    state <= IDLE;
            endcase
        end

    // ------------------------------------------------------------------------
    // Outputs, passed while the clock is low
    // ------------------------------------------------------------------------

    // The code and trimh reach the slice through latches that are open while
    // the controller's clock is low, so they change on the falling edge, while
    // the integration nodes are precharged, and no flip-flop path is left with
    // half a period. Bit 4 is held inverted, because the reset code is 16 and
    // the latches reset low.
    logic [5:0] held_in, held;

    assign held_in = {half, !code[4], code[3:0]};

    for (genvar index = 0; index < 6; index++) begin : output_latch
        sky130_fd_sc_hd__dlrtn_1 latch (
            .D       (held_in[index]),
            .GATE_N  (gclk),
            .RESET_B (!reset),
            .Q       (held[index])
        );
    end

    assign trim  = {!held[4], held[3:0]};
    assign trimh = held[5];

endmodule
