// ----------------------------------------------------------------------------
// slicer_cal_tb.sv    Calibration controller around a slice model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module slicer_cal_tb;

    localparam real PERIOD      = 2.0;
    localparam real CLOCK_TO_Q  = 0.2;
    localparam real PD_LAG      = 0.5;
    localparam real SHORT_PULSE = 0.5;
    localparam real LONG_PULSE  = 1.4;
    localparam int  CODES       = 32;
    localparam int  SAMPLES     = 30;
    localparam int  ROWS        = (SAMPLES + 1) * CODES;
    localparam int  WAIT_CYCLES = 64;
    localparam int  SEARCH_SPAN = 38;
    localparam int  FINAL_SPAN  = 518;
    localparam int  TIMEOUT     = 1500;
    localparam int  WATCHDOG    = 1000000;
    localparam int  TRACE       = 16;
    localparam real LIMIT_MV    = 1.5;
    localparam real NOISE_MV    = 0.65;
    localparam int  SEED        = 20261219;

    // ------------------------------------------------------------------------
    // Clock, controller and check counter
    // ------------------------------------------------------------------------

    logic       clk = 1'b0, clock_on = 1'b0;
    logic       reset = 1'b0, pd = 1'b1, start = 1'b0, load = 1'b0;
    logic [4:0] load_code = 5'd0;
    logic       q;
    wire        busy, trimh;
    wire  [4:0] trim;

    // the clock stops only after a falling edge, so it rests low
    always #(PERIOD / 2) if (clock_on || clk) clk = !clk;

    slicer_cal dut (
        .clk       (clk),
        .reset     (reset),
        .pd        (pd),
        .start     (start),
        .busy      (busy),
        .q         (q),
        .load      (load),
        .load_code (load_code),
        .trim      (trim),
        .trimh     (trimh)
    );

    int failures = 0, misses = 0;

    task automatic check(input logic ok, input string name, input string seen);
        if (ok !== 1'b1) begin
            failures = failures + 1;
            $display("FAIL %s: %s", name, seen);
        end
    endtask

    // a listed miss is printed and counted apart from the failures
    task automatic miss(input logic ok, input string name, input string seen);
        if (ok !== 1'b1) begin
            misses = misses + 1;
            $display("MISS %s: %s", name, seen);
        end
    endtask

    // ------------------------------------------------------------------------
    // Slice model
    // ------------------------------------------------------------------------

    real    threshold_mv [0:CODES-1];
    real    half_mv  = 1.2;
    real    sigma_mv = 0.0;
    real    input_mv = 0.0;
    integer seed     = SEED;
    logic   flip_stale = 1'b0, flip_first = 1'b0, first_pending = 1'b0;
    logic   latched = 1'b0, captured = 1'b0;
    int     stale = 0;

    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // StrongArm decision held by the SR latch, then the load flip-flop, so a
    // decision made at one edge reaches the controller two edges later
    always @(posedge clk) begin : decide
        real  level;
        logic wrong;
        level = input_mv - threshold_mv[trim] - (trimh ? half_mv : 0.0) + sigma_mv * gauss();
        wrong = first_pending;
        first_pending = 1'b0;
        latched  <= #(CLOCK_TO_Q) (level > 0.0) ^ wrong;
        captured <= #(CLOCK_TO_Q) latched;
        if (stale > 0)
            stale <= #(CLOCK_TO_Q) stale - 1;
    end

    // Optional corruption of the four decisions that reach the controller
    // first after each change of code or trimh, which hold the two votes that
    // it must discard, or of the decision in the first window after the
    // change, which it must never read.
    always @(trim or trimh) begin
        if (flip_stale)
            stale = 4;
        if (flip_first)
            first_pending = 1'b1;
    end

    assign q = captured ^ (stale > 0);

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    realtime last_rise = -1.0, last_gated = -1.0;
    int      gated_edges = 0, output_events = 0, off_edge = 0;

    always @(posedge clk)
        last_rise = $realtime;

    always @(posedge dut.gclk) begin
        gated_edges = gated_edges + 1;
        last_gated  = $realtime;
    end

    always @(busy or trim or trimh)
        output_events = output_events + 1;

    // cycles in which the synchroniser's second stage holds power-down,
    // sampled away from the edges that move it
    int asleep_cycles = 0;

    always @(negedge clk)
        if (dut.awake_sync !== 1'b1)
            asleep_cycles = asleep_cycles + 1;

    // code and trimh may change only on the rising edge, reset aside
    always @(trim or trimh)
        if (!reset && $realtime > 0.0 && !(clk === 1'b1 && $realtime == last_rise)) begin
            off_edge = off_edge + 1;
            if (off_edge <= 5)
                $display("FAIL rising_edge: trim %0d trimh %0d changed at %.3f ns, clk %b, last rise %.3f ns",
                         trim, trimh, $realtime, clk, last_rise);
        end

    // trace of one calibration
    logic    recording = 1'b0;
    int      changes = 0;
    realtime change_time [0:TRACE-1];
    int      trace_code  [0:TRACE-1];
    logic    trace_half  [0:TRACE-1];

    // sampled just after each rising edge, so a code and trimh that change
    // together make one entry
    logic [5:0] traced = 6'd0;

    always @(posedge clk) begin
        #(0.05);
        if (recording && {trim, trimh} !== traced) begin
            if (changes < TRACE) begin
                change_time[changes] = $realtime;
                trace_code[changes]  = trim;
                trace_half[changes]  = trimh;
            end
            changes = changes + 1;
        end
        traced = {trim, trimh};
    end

    function automatic string trace_text();
        string text;
        text = "";
        for (int i = 0; i < changes && i < TRACE; i++) begin
            text = {text, $sformatf(" %0d", trace_code[i])};
            if (trace_half[i])
                text = {text, "h"};
        end
        return text;
    endfunction

    function automatic string spacing_text();
        string text;
        text = "";
        for (int i = 1; i < changes && i < TRACE; i++)
            text = {text, $sformatf(" %.1f", (change_time[i] - change_time[i - 1]) / PERIOD)};
        return text;
    endfunction

    // ------------------------------------------------------------------------
    // Threshold sets
    // ------------------------------------------------------------------------

    real  table_mv   [0:ROWS-1];
    real  table_half [0:SAMPLES];
    logic table_seen [0:ROWS-1];
    logic table_ok = 1'b0;

    task automatic read_cases(input string path);
        integer fd, count, sample, code, lines;
        real    value, half;
        reg [8*32:1]  source;
        reg [8*512:1] line;
        int     missing;

        for (int i = 0; i < ROWS; i++)
            table_seen[i] = 1'b0;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            check(0, "cases", $sformatf("cannot open %0s", path));
            return;
        end

        lines = 0;
        while (!$feof(fd)) begin
            line  = 0;
            count = $fgets(line, fd);
            if (count == 0)
                continue;
            lines = lines + 1;
            if (line[8*count -: 8] == "#" || (count > 7 && line[8*count -: 56] == "sample,"))
                continue;
            count = $sscanf(line, "%d,%d,%f,%f,%s", sample, code, value, half, source);
            if (count != 5 || sample < 0 || sample > SAMPLES || code < 0 || code >= CODES) begin
                check(0, "cases", $sformatf("garbled line %0d of %0s", lines, path));
                continue;
            end
            table_mv[sample * CODES + code]   = value;
            table_seen[sample * CODES + code] = 1'b1;
            table_half[sample] = half;
        end
        $fclose(fd);

        missing = 0;
        for (int i = 0; i < ROWS; i++)
            if (!table_seen[i])
                missing = missing + 1;
        check(missing == 0, "cases", $sformatf("%0d thresholds missing from %0s", missing, path));
        table_ok = (missing == 0);
    endtask

    // sample 0 holds the trim bench's thresholds, without mismatch
    task automatic use_sample(input int sample, input real shift_mv, input real sigma);
        for (int code = 0; code < CODES; code++)
            threshold_mv[code] = table_mv[sample * CODES + code] + shift_mv;
        half_mv  = table_half[sample];
        sigma_mv = sigma;
    endtask

    task automatic use_staircase(input real below_mv, input real step_mv, input int crossing,
                                 input real half, input real sigma);
        for (int code = 0; code < CODES; code++)
            threshold_mv[code] = below_mv + step_mv * (code - crossing);
        half_mv  = half;
        sigma_mv = sigma;
    endtask

    // noise-free search, as the reference for the stored code
    function automatic int reference_code();
        int result, trial;
        result = 0;
        for (int index = 4; index >= 0; index--) begin
            trial = result | (1 << index);
            if (threshold_mv[trial] < 0.0)
                result = trial;
        end
        if (result == 0 && threshold_mv[0] >= 0.0)
            return 0;
        if (result != CODES - 1 && threshold_mv[result] + half_mv < 0.0)
            return result + 1;
        return result;
    endfunction

    function automatic string reference_trace();
        string text;
        int result, trial;
        text = "";
        result = 0;
        for (int index = 4; index >= 0; index--) begin
            trial = result | (1 << index);
            text = {text, $sformatf(" %0d", trial)};
            if (threshold_mv[trial] < 0.0)
                result = trial;
        end
        if (result == 0) begin
            text = {text, " 0"};
            if (threshold_mv[0] >= 0.0)
                return text;
        end
        text = {text, $sformatf(" %0dh", result)};
        return {text, $sformatf(" %0d", reference_code())};
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // the datapath takes a load at its second step after the edge that
    // catches it, five edges after the load edge at the latest
    task automatic load_trim(input int code);
        @(negedge clk);
        load      = 1'b1;
        load_code = code[4:0];
        @(negedge clk);
        load = 1'b0;
        repeat (5) @(negedge clk);
    endtask

    // pd moves a fixed lag after a rising edge, so the first edge that
    // samples it is the next one
    realtime pd_time;

    task automatic set_pd(input logic level);
        @(posedge clk);
        #(PD_LAG);
        pd      = level;
        pd_time = $realtime;
    endtask

    // a pd pulse that starts and ends between two rising edges, so no edge
    // ever samples it high
    task automatic pulse_pd(input real width);
        @(posedge clk);
        #(PD_LAG);
        pd      = 1'b1;
        pd_time = $realtime;
        #(width);
        pd = 1'b0;
    endtask

    realtime start_edge;

    // a phase of 0 or 1 starts on an edge where the enable has that value,
    // and -1 on the next edge
    int start_phase = -1;

    task automatic pulse_start();
        @(negedge clk);
        while (start_phase >= 0 && dut.step !== start_phase[0])
            @(negedge clk);
        start = 1'b1;
        @(posedge clk);
        start_edge = $realtime;
        @(negedge clk);
        start = 1'b0;
    endtask

    // start, then wait for busy to fall as sampled on the rising edge
    int   stored_code;
    logic stored_half, finished;

    // every calibration draws its noise afresh from the seed of its run
    int run_seed = SEED;

    task automatic begin_calibration();
        changes   = 0;
        recording = 1'b1;
        seed      = run_seed;
        pulse_start();
    endtask

    task automatic end_calibration();
        int count;
        count = 0;
        @(posedge clk);
        while (busy === 1'b1 && count < TIMEOUT) begin
            @(posedge clk);
            count = count + 1;
        end
        finished    = (busy === 1'b0);
        stored_code = trim;
        stored_half = trimh;
        recording   = 1'b0;
    endtask

    task automatic calibrate();
        begin_calibration();
        end_calibration();
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    task automatic case_reset();
        int edges, events;
        clock_on = 1'b0;
        pd       = 1'b1;
        #5.0;
        reset = 1'b1;
        #5.0;
        check(trim === 5'd16 && trimh === 1'b0 && busy === 1'b0 && dut.running === 1'b0, "reset",
              $sformatf("during reset with pd high and no clock: trim %b trimh %b busy %b running %b",
                        trim, trimh, busy, dut.running));
        reset = 1'b0;
        #5.0;
        check(trim === 5'd16 && trimh === 1'b0 && busy === 1'b0 && dut.running === 1'b0, "reset",
              $sformatf("after reset with pd high and no clock: trim %b trimh %b busy %b running %b",
                        trim, trimh, busy, dut.running));

        // clock on with pd high, then release
        edges  = gated_edges;
        events = output_events;
        clock_on = 1'b1;
        cycles(20);
        check(gated_edges == edges && output_events == events, "reset",
              $sformatf("pd high after reset: %0d gated edges, %0d output events",
                        gated_edges - edges, output_events - events));
        set_pd(1'b0);
        cycles(100);
        check(trim === 5'd16 && trimh === 1'b0 && busy === 1'b0 && output_events == events, "reset",
              $sformatf("release without start: trim %0d trimh %b busy %b, %0d output events",
                        trim, trimh, busy, output_events - events));
        $display("case reset: trim %0d trimh %b busy %b after reset and release", trim, trimh, busy);
    endtask

    task automatic case_start();
        realtime wait_ns;
        string   seen, expected;
        int      spacing_errors, span;
        use_sample(0, -0.5, 0.1);
        load_trim(9);
        begin_calibration();
        check(busy === 1'b1, "start", $sformatf("busy %b after start", busy));
        end_calibration();

        seen     = trace_text();
        expected = reference_trace();
        wait_ns  = changes > 0 ? change_time[0] - start_edge : -1.0;
        // start taken on one edge, staged and accepted at the next two steps,
        // then the wait
        check(finished && changes > 0 && wait_ns > (WAIT_CYCLES + 2.5) * PERIOD
              && wait_ns < (WAIT_CYCLES + 4.5) * PERIOD,
              "start", $sformatf("first code change %.1f cycles after the start edge, expected %0d or %0d",
                                 wait_ns / PERIOD, WAIT_CYCLES + 3, WAIT_CYCLES + 4));
        check(seen == expected, "start", $sformatf("codes%0s, expected%0s", seen, expected));
        check(finished && stored_code == reference_code() && stored_half === 1'b0, "start",
              $sformatf("busy %0s with trim %0d trimh %b, expected %0d",
                        finished ? "fell" : "never fell", stored_code, stored_half, reference_code()));

        // 16 votes and two discards a search trial, 256 in the final trial
        spacing_errors = 0;
        for (int i = 1; i < changes && i < TRACE; i++) begin
            span = (i < changes - 1) ? SEARCH_SPAN : FINAL_SPAN;
            if (magnitude(change_time[i] - change_time[i - 1] - span * PERIOD) > 0.01)
                spacing_errors = spacing_errors + 1;
        end
        check(spacing_errors == 0, "start", $sformatf("%0d trials of the wrong length, spacing %0s",
                                                      spacing_errors, spacing_text()));

        cycles(20);
        check(trim === stored_code && trimh === 1'b0 && busy === 1'b0, "start",
              $sformatf("20 cycles after the end: trim %0d trimh %b busy %b", trim, trimh, busy));
        $display("case start: wait %.1f cycles, codes%0s, stored %0d", wait_ns / PERIOD, seen, stored_code);
    endtask

    // pd raised a number of cycles after the given code change of a
    // calibration, which starts from code 9. A pulse of the given width ends
    // before the next rising edge, and a width of zero holds pd high until
    // release.
    task automatic case_abort(input string phase, input int after_changes, input int into,
                              input real first, input real last, input real shift_mv,
                              input real pulse);
        realtime abort_edge, change_at, raised;
        int      edges, events, count, asleep;
        logic    stepping;
        string   name;
        name = {"abort_", phase};
        use_sample(0, shift_mv, NOISE_MV);
        load_trim(9);
        begin_calibration();

        count = 0;
        while (changes < after_changes && busy === 1'b1 && count < TIMEOUT) begin
            @(posedge clk);
            count = count + 1;
        end
        if (changes < after_changes) begin
            check(0, name, $sformatf("the calibration made only %0d code changes", changes));
            end_calibration();
            return;
        end
        change_at = after_changes == 0 ? start_edge : change_time[after_changes - 1];
        if (phase == "zero" || phase == "zero_final")
            check(trace_code[5] == 0 && trace_half[5] == 1'b0, name,
                  $sformatf("no code-0 trial, codes%0s", trace_text()));
        cycles(into);
        asleep = asleep_cycles;
        if (pulse > 0.0)
            pulse_pd(pulse);
        else
            set_pd(1'b1);
        raised = pd_time;

        // The synchroniser's second stage is seen on the third edge, registered
        // on gclk and staged at the next step, so the abort falls on the sixth
        // or seventh edge, whichever is a step. The gate closes after the
        // seventh, and busy falls two edges after the abort.
        repeat (5) @(posedge clk);
        @(negedge clk);
        stepping = dut.step;
        @(posedge clk);
        if (stepping !== 1'b1)
            @(posedge clk);
        abort_edge = $realtime;
        check(abort_edge - change_at > first * PERIOD && abort_edge - change_at < last * PERIOD, name,
              $sformatf("abort edge %.1f cycles after the change, outside the phase at %.1f to %.1f cycles",
                        (abort_edge - change_at) / PERIOD, first, last));
        #(0.1);
        check(trim === 5'd9 && trimh === 1'b0, name,
              $sformatf("after the abort edge: trim %0d trimh %b", trim, trimh));
        @(posedge clk);
        #(0.1);
        check(busy === 1'b1, name, $sformatf("one edge after the abort edge: busy %b", busy));
        @(posedge clk);
        #(0.1);
        check(busy === 1'b0, name, $sformatf("two edges after the abort edge: busy %b", busy));
        cycles(1);
        if (pulse == 0.0)
            check(last_gated == pd_time - PD_LAG + 7 * PERIOD, name,
                  $sformatf("last gated edge %.1f cycles after the edge before pd, expected 7",
                            (last_gated - pd_time + PD_LAG) / PERIOD));
        edges  = gated_edges;
        events = output_events;
        recording = 1'b0;

        // A caught pulse holds the second stage low for fewer cycles than
        // close the gate, so gclk runs on.
        cycles(100);
        if (pulse > 0.0)
            check(output_events == events, name,
                  $sformatf("after the pulse: %0d output events after the abort", output_events - events));
        else
            check(gated_edges == edges && output_events == events, name,
                  $sformatf("with pd high: %0d gated edges and %0d output events after the abort",
                            gated_edges - edges, output_events - events));
        edges = gated_edges - edges;

        // no calibration resumes at release
        if (pulse == 0.0)
            set_pd(1'b0);
        cycles(400);
        check(trim === 5'd9 && trimh === 1'b0 && busy === 1'b0 && output_events == events, name,
              $sformatf("after release: trim %0d trimh %b busy %b, %0d output events",
                        trim, trimh, busy, output_events - events));
        if (pulse > 0.0)
            $display("case %0s: pulse of %.2f ns %.1f cycles and abort edge %.1f cycles after change %0d, restored trim %0d, %0d cycles of synchronised power-down",
                     name, pulse, (raised - change_at) / PERIOD, (abort_edge - change_at) / PERIOD, after_changes,
                     trim, asleep_cycles - asleep);
        else
            $display("case %0s: pd %.1f and abort edge %.1f cycles after change %0d, restored trim %0d, %0d gated edges with pd high after the abort",
                     name, (raised - change_at) / PERIOD, (abort_edge - change_at) / PERIOD, after_changes, trim, edges);
    endtask

    // A pd pulse between two edges while idle, after a load and after a
    // calibration, must reach the synchroniser and leave the code, trimh and
    // busy as they were, with no calibration started.
    task automatic case_pulse_idle();
        int    events, asleep, woken, kept;
        string seen;
        use_sample(0, 0.0, NOISE_MV);
        for (int pass = 0; pass < 2; pass++) begin
            if (pass == 0) begin
                load_trim(22);
                kept = 22;
            end else begin
                calibrate();
                kept = stored_code;
                check(finished, "pulse_idle", "the calibration ahead of the pulse never ended");
            end
            cycles(20);
            events = output_events;
            asleep = asleep_cycles;
            woken  = 0;
            pulse_pd(SHORT_PULSE);
            repeat (400) begin
                @(negedge clk);
                if (busy !== 1'b0 || dut.running !== 1'b0)
                    woken = woken + 1;
            end
            seen = pass == 0 ? "loaded" : "calibrated";
            check(asleep_cycles > asleep, "pulse_idle",
                  $sformatf("%0s %0d: the pulse never reached the synchroniser's second stage", seen, kept));
            check(trim === kept && trimh === 1'b0 && busy === 1'b0 && output_events == events && woken == 0,
                  "pulse_idle", $sformatf("%0s %0d, after the pulse: trim %0d trimh %b busy %b, %0d output events, %0d cycles busy or running",
                                          seen, kept, trim, trimh, busy, output_events - events, woken));
            $display("case pulse_idle: %0s %0d kept, %0d cycles of synchronised power-down", seen, kept,
                     asleep_cycles - asleep);
        end
    endtask

    task automatic case_keep();
        int events;
        use_sample(0, 0.0, NOISE_MV);
        load_trim(22);
        events = output_events;
        set_pd(1'b1);
        cycles(100);
        set_pd(1'b0);
        cycles(300);
        check(trim === 5'd22 && trimh === 1'b0 && busy === 1'b0 && output_events == events, "keep",
              $sformatf("loaded 22, after pd and release: trim %0d trimh %b busy %b, %0d output events",
                        trim, trimh, busy, output_events - events));

        calibrate();
        events = output_events;
        set_pd(1'b1);
        cycles(100);
        set_pd(1'b0);
        cycles(300);
        check(finished && trim === stored_code && trimh === 1'b0 && busy === 1'b0 && output_events == events,
              "keep", $sformatf("calibrated %0d, after pd and release: trim %0d trimh %b busy %b, %0d output events",
                                stored_code, trim, trimh, busy, output_events - events));
        $display("case keep: loaded 22 kept, calibrated %0d kept", stored_code);
    endtask

    // A start taken while a caught pulse holds the synchroniser's second
    // stage low is held like a start in power-down, and runs with its whole
    // wait once the stage is high again.
    task automatic case_pulse_held();
        realtime pulse_edge, wait_ns;
        use_sample(0, -0.5, 0.1);
        load_trim(9);
        changes   = 0;
        recording = 1'b1;
        seed      = run_seed;
        pulse_pd(SHORT_PULSE);
        pulse_edge = pd_time - PD_LAG;
        repeat (3) @(posedge clk);
        pulse_start();
        check(busy === 1'b1 && dut.deferred === 1'b1, "pulse_held",
              $sformatf("start %.1f cycles after the edge before the pulse: busy %b deferred %b",
                        (start_edge - pulse_edge) / PERIOD, busy, dut.deferred));
        end_calibration();
        wait_ns = changes > 0 ? change_time[0] - start_edge : -1.0;

        // the second stage high again at the fifth edge, then awake_leaf, the
        // staging and accepting steps and the wait, as after a release
        check(changes > 0 && change_time[0] - pulse_edge > (WAIT_CYCLES + 9.5) * PERIOD
              && change_time[0] - pulse_edge < (WAIT_CYCLES + 11.5) * PERIOD, "pulse_held",
              $sformatf("first code change %.1f cycles after the edge before the pulse, expected %0d or %0d",
                        changes > 0 ? (change_time[0] - pulse_edge) / PERIOD : -1.0,
                        WAIT_CYCLES + 10, WAIT_CYCLES + 11));
        check(finished && stored_code == reference_code() && stored_half === 1'b0
              && trace_text() == reference_trace(), "pulse_held",
              $sformatf("busy %0s with trim %0d trimh %b, codes%0s, expected%0s", finished ? "fell" : "never fell",
                        stored_code, stored_half, trace_text(), reference_trace()));
        $display("case pulse_held: start %.1f cycles after the edge before the pulse, first change %.1f cycles after start, codes%0s, stored %0d",
                 (start_edge - pulse_edge) / PERIOD, wait_ns / PERIOD, trace_text(), stored_code);
    endtask

    // a start while pd is high, with pd raised again during the wait when
    // second is set
    task automatic case_held(input logic second);
        realtime release_time;
        int      edges, events, busy_low;
        string   name;
        name = second ? "held_twice" : "held";
        use_sample(0, -0.5, 0.1);
        load_trim(9);
        set_pd(1'b1);
        cycles(10);
        edges     = gated_edges;
        changes   = 0;
        recording = 1'b1;
        pulse_start();
        cycles(2);
        check(busy === 1'b1, name, $sformatf("busy %b after a start with pd high", busy));

        busy_low = 0;
        repeat (50) begin
            @(posedge clk);
            if (busy !== 1'b1)
                busy_low = busy_low + 1;
        end
        check(busy_low == 0 && trim === 5'd9 && changes == 0 && gated_edges == edges, name,
              $sformatf("held: busy low %0d cycles, trim %0d, %0d code changes, %0d gated edges",
                        busy_low, trim, changes, gated_edges - edges));

        set_pd(1'b0);
        release_time = pd_time;
        if (second) begin
            cycles(30);
            set_pd(1'b1);
            repeat (60) begin
                @(posedge clk);
                if (busy !== 1'b1)
                    busy_low = busy_low + 1;
            end
            check(busy_low == 0 && trim === 5'd9 && trimh === 1'b0 && changes == 0, name,
                  $sformatf("pd again during the wait: busy low %0d cycles, trim %0d, %0d code changes",
                            busy_low, trim, changes));
            set_pd(1'b0);
            release_time = pd_time;
        end

        seed = run_seed;
        end_calibration();
        // the catch, two synchroniser stages, the gate, the gated register,
        // the staging and accepting steps, then the wait
        check(changes > 0 && change_time[0] - release_time > (WAIT_CYCLES + 7) * PERIOD
              && change_time[0] - release_time < (WAIT_CYCLES + 9) * PERIOD, name,
              $sformatf("first code change %.2f cycles after release, expected %0d.8 or %0d.8",
                        changes > 0 ? (change_time[0] - release_time) / PERIOD : -1.0,
                        WAIT_CYCLES + 7, WAIT_CYCLES + 8));
        check(finished && stored_code == reference_code() && stored_half === 1'b0, name,
              $sformatf("busy %0s with trim %0d trimh %b, expected %0d, codes%0s",
                        finished ? "fell" : "never fell", stored_code, stored_half, reference_code(), trace_text()));
        $display("case %0s: first change %.1f cycles after release, codes%0s, stored %0d", name,
                 changes > 0 ? (change_time[0] - release_time) / PERIOD : -1.0, trace_text(), stored_code);
    endtask

    // untrimmed threshold at the ends of the trim range
    // A listed case keeps its code check as a listed miss. At +33.1 mV the
    // trim bench's t(0) + u lies 0.03 mV below zero, inside the 0.05 mV
    // spread of the mean of 256 votes at 0.65 mV of noise, so the final trial
    // can store code 0 as well as code 1.
    task automatic case_offset(input real offset_mv, input int expected, input logic listed);
        real untrimmed;
        string name;
        name = $sformatf("offset_%+.1f", offset_mv);
        untrimmed = (table_mv[15] + table_mv[16]) / 2.0;
        use_sample(0, offset_mv - untrimmed, NOISE_MV);
        load_trim(16);
        calibrate();
        check(finished && stored_half === 1'b0, name,
              $sformatf("busy %0s with trimh %b", finished ? "fell" : "never fell", stored_half));
        if (listed)
            miss(stored_code == expected && stored_code == reference_code(), name,
                 $sformatf("stored %0d, expected %0d, codes%0s", stored_code, expected, trace_text()));
        else
            check(stored_code == expected && stored_code == reference_code(), name,
                  $sformatf("stored %0d, expected %0d, codes%0s", stored_code, expected, trace_text()));
        $display("case %0s mV: codes%0s, stored %0d, residual %.3f mV", name, trace_text(), stored_code,
                 threshold_mv[stored_code]);
    endtask

    // Each calibration runs again with the decisions that reach the controller
    // in the two discarded votes after every change inverted (stale), or with
    // the decision of the first window after every change inverted (first),
    // which must leave every trial as it was.
    task automatic case_corrupted(input string name, input logic stale, input logic first);
        string plain, corrupted;
        int    plain_code, moved;
        moved = 0;
        for (int run = 0; run < 12; run++) begin
            use_sample(0, -0.4 * run, 1.0);
            load_trim(9);
            calibrate();
            plain      = trace_text();
            plain_code = stored_code;
            flip_stale = stale;
            flip_first = first;
            load_trim(9);
            calibrate();
            corrupted  = trace_text();
            flip_stale = 1'b0;
            flip_first = 1'b0;
            if (corrupted != plain || stored_code != plain_code) begin
                moved = moved + 1;
                $display("  shift %.1f mV: codes%0s, corrupted%0s", -0.4 * run, plain, corrupted);
            end
        end
        check(moved == 0, name, $sformatf("%0d of 12 calibrations moved", moved));
        $display("case %0s: %0d of 12 calibrations moved by the inverted decisions", name, moved);
    endtask

    // a start on an edge where the enable is low, then on one where it is high
    task automatic case_phase();
        realtime wait_ns [0:1];
        int      code [0:1];
        use_sample(0, -0.5, 0.1);
        for (int phase = 0; phase < 2; phase++) begin
            load_trim(9);
            start_phase = phase;
            calibrate();
            start_phase = -1;
            wait_ns[phase] = changes > 0 ? change_time[0] - start_edge : -1.0;
            code[phase]    = stored_code;
            check(finished && stored_code == reference_code() && trace_text() == reference_trace()
                  && wait_ns[phase] > (WAIT_CYCLES + 2.5) * PERIOD && wait_ns[phase] < (WAIT_CYCLES + 4.5) * PERIOD,
                  $sformatf("phase_%0d", phase),
                  $sformatf("first change %.1f cycles after start, codes%0s, expected%0s",
                            wait_ns[phase] / PERIOD, trace_text(), reference_trace()));
        end
        check(wait_ns[1] - wait_ns[0] > 0.5 * PERIOD || wait_ns[0] - wait_ns[1] > 0.5 * PERIOD, "phase",
              $sformatf("first change %.1f and %.1f cycles after start for the two phases",
                        wait_ns[0] / PERIOD, wait_ns[1] / PERIOD));
        $display("case phase: enable low at start, first change after %.1f cycles, stored %0d; high, %.1f cycles, stored %0d",
                 wait_ns[0] / PERIOD, code[0], wait_ns[1] / PERIOD, code[1]);
    endtask

    // thresholds of -1.0 and +1.8 mV at the crossing, with the trimh unit
    // of the trim bench
    task automatic case_tie();
        int wrong;
        wrong = 0;
        for (int run = 0; run < 20; run++) begin
            use_staircase(-1.0, 2.8, 15, table_half[0], 0.6);
            load_trim(16);
            run_seed = SEED + run;
            calibrate();
            run_seed = SEED;
            if (!finished || stored_code != 15 || stored_half !== 1'b0) begin
                wrong = wrong + 1;
                $display("  run %0d: stored %0d trimh %b, codes%0s", run, stored_code, stored_half, trace_text());
            end
        end
        // With the trim bench's u of 1.04 mV, t(k) + u lies 0.04 mV above zero,
        // inside the 0.047 mV spread of the mean of 256 votes at 0.6 mV of
        // noise, so the final trial cannot tell the two codes apart. The case
        // stays as a listed miss.
        miss(wrong == 0, "tie", $sformatf("%0d of 20 calibrations kept the larger residual", wrong));
        $display("case tie: u %.3f mV, %0d of 20 calibrations kept +1.8 mV", table_half[0], wrong);
    endtask

    task automatic case_load();
        int code;
        for (int i = 0; i < 3; i++) begin
            code = (i == 0) ? 0 : (i == 1) ? 31 : 5;
            load_trim(code);
            check(trim === code && trimh === 1'b0 && busy === 1'b0, "load",
                  $sformatf("loaded %0d: trim %0d trimh %b busy %b", code, trim, trimh, busy));
        end

        // a load during a calibration is ignored
        use_sample(0, -0.5, 0.1);
        begin_calibration();
        cycles(10);
        @(negedge clk);
        load      = 1'b1;
        load_code = 5'd3;
        @(negedge clk);
        load = 1'b0;
        cycles(150);
        @(negedge clk);
        load      = 1'b1;
        load_code = 5'd3;
        @(negedge clk);
        load = 1'b0;
        end_calibration();
        check(finished && stored_code == reference_code() && trace_text() == reference_trace(), "load",
              $sformatf("loads during a calibration: codes%0s, expected%0s", trace_text(), reference_trace()));
        $display("case load: 0, 31 and 5 loaded, calibration with loads stored %0d", stored_code);
    endtask

    // calibrated residual on every mismatch sample
    real residual_worst = 0.0;
    int  residual_over  = 0;

    task automatic case_samples();
        real residual, best, bound, step, beside, band;
        int  crossing, samples_run, loose;
        string name;
        band = 3.0 * NOISE_MV * 1.2533 / 16.0;
        samples_run = 0;
        loose       = 0;
        for (int sample = 1; sample <= SAMPLES; sample++) begin
            name = $sformatf("sample_%0d", sample);
            use_sample(sample, 0.0, NOISE_MV);

            // crossing of zero, and the other step beside the best code
            crossing = -1;
            for (int code = 0; code < CODES - 1; code++)
                if (threshold_mv[code] < 0.0 && threshold_mv[code + 1] >= 0.0)
                    crossing = (crossing == -1) ? code : -2;
            best = magnitude(threshold_mv[0]);
            for (int code = 1; code < CODES; code++)
                if (magnitude(threshold_mv[code]) < best)
                    best = magnitude(threshold_mv[code]);
            if (crossing < 0) begin
                check(0, name, $sformatf("thresholds have %0s crossing of zero",
                                         crossing == -1 ? "no" : "more than one"));
                continue;
            end
            step  = threshold_mv[crossing + 1] - threshold_mv[crossing];
            bound = half_mv > step - half_mv ? half_mv : step - half_mv;
            if (bound > LIMIT_MV)
                loose = loose + 1;

            load_trim(16);
            run_seed = SEED + sample;
            calibrate();
            run_seed = SEED;
            samples_run = samples_run + 1;
            residual = magnitude(threshold_mv[stored_code]);
            check(finished && stored_half === 1'b0 && residual <= bound + band, name,
                  $sformatf("stored %0d trimh %b, residual %.3f mV against max(u, s - u) %.3f mV plus %.3f mV, codes%0s",
                            stored_code, stored_half, residual, bound, band, trace_text()));
            if (residual > residual_worst)
                residual_worst = residual;

            beside = 0.0;
            if (stored_code > 0)
                beside = threshold_mv[stored_code] - threshold_mv[stored_code - 1];
            if (stored_code < CODES - 1 && threshold_mv[stored_code + 1] - threshold_mv[stored_code] > beside)
                beside = threshold_mv[stored_code + 1] - threshold_mv[stored_code];
            // over the limit within the search's own bound, a miss of the DAC step
            if (residual > LIMIT_MV && residual <= bound + band) begin
                residual_over = residual_over + 1;
                $display("OVER %0s: residual %.3f mV over %.1f mV at code %0d, step at the crossing %.3f mV, larger step beside it %.3f mV, u %.3f mV, best code residual %.3f mV",
                         name, residual, LIMIT_MV, stored_code, step, beside, half_mv, best);
            end
            $display("case %0s: code %0d residual %.3f mV, best %.3f mV, crossing %0d to %0d, step %.3f mV, bound %.3f mV",
                     name, stored_code, residual, best, crossing, crossing + 1, step, bound);
        end
        check(samples_run == SAMPLES, "samples", $sformatf("%0d of %0d samples calibrated", samples_run, SAMPLES));
        $display("case samples: %0d of %0d with max(u, s - u) over %.1f mV, %0d calibrated over the limit within it",
                 loose, SAMPLES, LIMIT_MV, residual_over);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    // A bench that stops making progress ends without its figures, so the
    // runner reports it as unfinished.
    initial begin : watchdog
        #(WATCHDOG * PERIOD);
        $display("FAIL watchdog: no end after %0d cycles", WATCHDOG);
        $finish;
    end

    initial begin : run
        string path;
        real   zero_shift;
        if (!$value$plusargs("cases=%s", path))
            path = "tests/cases/cal_thresholds.csv";
        for (int code = 0; code < CODES; code++)
            threshold_mv[code] = 0.0;
        read_cases(path);

        // puts the crossing midway between codes 0 and 1, for the code-0 trial
        zero_shift = -(table_mv[0] + table_mv[1]) / 2.0;

        case_reset();
        if (table_ok) begin
            case_start();
            case_abort("wait",          0, 30,  0, WAIT_CYCLES + 3, -0.5, 0.0);
            case_abort("trial_1",       1, 5,   0, SEARCH_SPAN, -0.5, 0.0);
            case_abort("trial_2",       1, SEARCH_SPAN - 8, SEARCH_SPAN - 0.5, SEARCH_SPAN + 0.5, -0.5, 0.0);
            case_abort("trial_3",       3, 10,  0, SEARCH_SPAN, -0.5, 0.0);
            case_abort("trial_4",       4, 5,   0, SEARCH_SPAN, -0.5, 0.0);
            case_abort("trial_5",       5, 13,  0, SEARCH_SPAN, -0.5, 0.0);
            case_abort("zero",          6, 5,   0, SEARCH_SPAN, zero_shift, 0.0);
            case_abort("final",         6, 100, 0, FINAL_SPAN,  -0.5, 0.0);
            case_abort("last_vote",     6, FINAL_SPAN - 8, FINAL_SPAN - 0.5, FINAL_SPAN + 0.5, -0.5, 0.0);
            case_abort("zero_final",    7, 100, 0, FINAL_SPAN,  zero_shift, 0.0);
            case_abort("pulse_trial_3", 3, 10,  0, SEARCH_SPAN, -0.5, SHORT_PULSE);
            case_abort("pulse_final",   6, 100, 0, FINAL_SPAN,  -0.5, LONG_PULSE);
            case_keep();
            case_pulse_idle();
            case_held(1'b0);
            case_held(1'b1);
            case_pulse_held();
            case_offset(34.6, 0, 1'b0);
            case_offset(-34.6, 31, 1'b0);
            case_offset(40.0, 0, 1'b0);
            case_offset(-40.0, 31, 1'b0);
            case_offset(33.1, 1, 1'b1);
            case_corrupted("discard", 1'b1, 1'b0);
            case_corrupted("first_error", 1'b0, 1'b1);
            case_phase();
            case_tie();
            case_load();
            case_samples();
        end

        check(off_edge == 0, "rising_edge", $sformatf("%0d changes of trim or trimh off the rising edge", off_edge));
        $display("residual_worst_mv = %.4f", residual_worst);
        $display("residual_over = %0d", residual_over);
        $display("misses = %0d", misses);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
