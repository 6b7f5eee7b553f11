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

    // pd synchroniser, and the gate closed one cycle after the edge that sees it
    logic pd_meta, pd_sync, gate_off;

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            pd_meta  <= 1'b1;
            pd_sync  <= 1'b1;
            gate_off <= 1'b1;
        end else begin
            pd_meta  <= pd;
            pd_sync  <= pd_meta;
            gate_off <= pd_sync;
        end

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
        .GATE (!gate_off),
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

    // vote window of the trial in progress
    logic [8:0] votes;
    logic       last_vote, counted, above;

    assign votes     = (phase == FINAL) ? 9'(FINAL_VOTES) : 9'(SEARCH_VOTES);
    assign last_vote = (count == 9'(DISCARD) + votes - 9'd1);
    assign counted   = (count >= 9'(DISCARD));

    // majority of ones, the last vote included: zero input lies above the threshold
    logic [8:0] total;
    assign total = ones + 9'(q);
    assign above = (total > (votes >> 1));

    // the trial's bit is kept while the threshold lies below zero
    logic [4:0] kept;
    assign kept = above ? code : result;

    // next search code with bit b set on the result so far
    function automatic logic [4:0] with_bit(logic [4:0] value, logic [2:0] index);
        return value | (5'd1 << index);
    endfunction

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
            half      <= 1'b0;
        end else if (pd_sync) begin
            // abandon, back to the code held before start
            if (running)
                code <= saved;
            state <= IDLE;
            half  <= 1'b0;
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

                WAIT:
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

                TRIAL:
                    if (!last_vote) begin
                        count <= count + 9'd1;
                        if (counted)
                            ones <= total;
                    end else begin
                        count <= 9'd0;
                        ones  <= 9'd0;
                        case (phase)
                            SEARCH: begin
                                if (bit_index != 3'd0) begin
                                    result    <= kept;
                                    bit_index <= bit_index - 3'd1;
                                    code      <= with_bit(kept, bit_index - 3'd1);
                                end else if (kept == 5'd0) begin
                                    result <= 5'd0;
                                    phase  <= ZERO;
                                    code   <= 5'd0;
                                end else begin
                                    result <= kept;
                                    phase  <= FINAL;
                                    code   <= kept;
                                    half   <= 1'b1;
                                end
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
                                if (above && result != 5'd31)
                                    code <= result + 5'd1;
                                else
                                    code <= result;
                                half  <= 1'b0;
                                state <= IDLE;
                            end
                        endcase
                    end

                default:
                    state <= IDLE;
            endcase
        end

    // ------------------------------------------------------------------------
    // Outputs on the falling edge
    // ------------------------------------------------------------------------

    // The code and trimh change while the integration nodes are precharged,
    // so the steering edges never land in a regeneration.
    always_ff @(negedge gclk or posedge reset)
        if (reset) begin
            trim  <= RESET_CODE;
            trimh <= 1'b0;
        end else begin
            trim  <= code;
            trimh <= half;
        end

endmodule
