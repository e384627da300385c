// Tuner testbench

`timescale 1ns / 1ps

module tuner_tb;

    localparam int HALF_NS = 250;
    localparam int INPUT_NS = 50;
    localparam int DITHER_CYCLES = 16;
    localparam int PRINTED_FAILURES = 40;
    localparam int LAST_NS = 1000000;
    localparam int REVERSALS = 4;

    // Slow store
    // A time constant of 40 clocks (20 us) and 100 mV a code give 1.2 mV in a
    // one-clock window for a one-code step, under the 3 mV offset, as at -20 dBm.
    localparam int SLOW_STORE_CLOCKS = 40;
    localparam int SLOW_STORE_STEP_UV = 100000;
    localparam int SLOW_STORE_RUN = 320;
    localparam int SLOW_STORE_REACH = 200;
    localparam int SLOW_STORE_TAIL = 128;

    localparam logic [1:0] RUN = 2'b00;
    localparam logic [1:0] LOAD = 2'b01;
    localparam logic [1:0] FREEZE = 2'b10;
    localparam logic [1:0] STEP = 2'b11;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       dec;
    logic       done;
    logic [1:0] mode;
    logic [4:0] code_in;
    logic [4:0] code;
    logic [4:0] code_out;
    logic       track_a;
    logic       track_b;
    logic       latch;
    logic       plain_dec;
    logic       plain_done;
    logic [4:0] plain_code;
    logic       plain_track_a;
    logic       plain_track_b;
    logic       plain_latch;

    tuner dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .dec      (dec),
        .done     (done),
        .mode     (mode),
        .code_in  (code_in),
        .code     (code),
        .code_out (code_out),
        .track_a  (track_a),
        .track_b  (track_b),
        .latch    (latch)
    );

    store_plant plant (
        .code    (code),
        .track_a (track_a),
        .track_b (track_b),
        .latch   (latch),
        .dec     (dec),
        .done    (done)
    );

    // Tuner without the slow step
    // One clock a slow step is the plain search, which the slow store case
    // runs beside the tuner under test.
    tuner #(
        .SLOW_STEP_CLOCKS (1)
    ) plain (
        .clk      (clk),
        .rst_n    (rst_n),
        .dec      (plain_dec),
        .done     (plain_done),
        .mode     (mode),
        .code_in  (code_in),
        .code     (plain_code),
        .code_out (),
        .track_a  (plain_track_a),
        .track_b  (plain_track_b),
        .latch    (plain_latch)
    );

    store_plant plain_plant (
        .code    (plain_code),
        .track_a (plain_track_a),
        .track_b (plain_track_b),
        .latch   (plain_latch),
        .dec     (plain_dec),
        .done    (plain_done)
    );

    // Clocks a slow step, as built
    int slow_clocks;

    initial slow_clocks = dut.SLOW_STEP_CLOCKS;

    int checks = 0;
    int failures = 0;

    task automatic check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            if (failures <= PRINTED_FAILURES)
                $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // Reference model
    // The direction is +1 or -1. A run step that follows a run step reverses
    // on a fall, and a step past either end reverses. Falls are counted; at
    // REVERSALS in a row the model steps every slow_clocks clocks until a rise.
    int  model_code = 16;
    int  direction = 1;
    bit  stepped = 1'b0;
    bit  scoring = 1'b0;
    int  falls = 0;
    int  waited = 0;
    realtime window_start;

    function automatic bit slow_window();
        return falls >= REVERSALS && waited < slow_clocks - 1;
    endfunction

    task automatic predict();
        bit fell;

        case (mode)
            RUN: begin
                if (falls >= REVERSALS && waited < slow_clocks - 1) begin
                    waited++;
                end else begin
                    fell = stepped && !dec;
                    if (fell)
                        direction = -direction;
                    if (model_code + direction > 31 || model_code + direction < 0)
                        direction = -direction;
                    model_code = model_code + direction;
                    stepped = 1'b1;
                    falls = fell ? falls + 1 : 0;
                    waited = 0;
                    window_start = $realtime;
                end
            end
            LOAD: begin
                model_code = code_in;
                direction = 1;
                stepped = 1'b0;
            end
            FREEZE: stepped = 1'b0;
            STEP: begin
                model_code = (model_code + 1) % 32;
                stepped = 1'b0;
            end
        endcase
        if (mode != RUN) begin
            falls = 0;
            waited = 0;
        end
    endtask

    always @(negedge rst_n) begin
        model_code = 16;
        direction = 1;
        stepped = 1'b0;
        falls = 0;
        waited = 0;
    end

    always @(posedge clk) begin
        if (scoring && rst_n === 1'b1) begin
            predict();
            #5;
            check(code === 5'(model_code),
                  $sformatf("mode %b: code %0d, expected %0d", mode, code, model_code));
        end
    end

    // Slow step window
    // B holds slow_clocks - 0.5 periods after A, which holds at the step.
    int latch_rises = 0;

    always @(posedge latch)
        latch_rises++;

    always @(negedge track_b) begin
        if (scoring && rst_n === 1'b1 && falls >= REVERSALS)
            check($realtime - window_start == (slow_clocks - 0.5) * 2 * HALF_NS,
                  $sformatf("B held %0.1f ns after the step, expected %0.1f ns",
                            $realtime - window_start, (slow_clocks - 0.5) * 2 * HALF_NS));
    end

    // Phases, sampled between edges
    // Each output is tested for x and z on its own, because Icarus 12 and 13 find a
    // concatenation of these ports unknown when none is.
    // Every edge falls on a whole nanosecond, so the samples sit half way between.
    initial #0.5 forever begin
        #1;
        if (scoring) begin
            check(!($isunknown(code) || $isunknown(code_out) || $isunknown(track_a)
                    || $isunknown(track_b) || $isunknown(latch)),
                  $sformatf("unknown output: code %b code_out %b track_a %b track_b %b latch %b",
                            code, code_out, track_a, track_b, latch));
            check(code_out === code, $sformatf("code_out %0d against code %0d", code_out, code));
            if (rst_n === 1'b0) begin
                check(code === 5'd16, $sformatf("code %0d in reset", code));
                check(track_b === 1'b0 && latch === 1'b0 && track_a === 1'b1,
                      $sformatf("phases in reset: track_a %b track_b %b latch %b",
                                track_a, track_b, latch));
            end else begin
                check(track_b === (clk || slow_window()),
                      $sformatf("track_b %b with clk %b, slow window %b", track_b, clk, slow_window()));
                check(!(latch && clk), "latch high with clk high");
                check(!(latch && track_a), "latch and track_a both high");
                check(!(latch && track_b), "latch and track_b both high");
                check(!(track_a && track_b), "track_a and track_b both high");
            end
        end
    end

    // Phases at the loop cycle's events
    always @(posedge clk) begin
        #1;
        if (scoring && rst_n === 1'b1)
            check(track_a === 1'b0 && track_b === 1'b1 && latch === 1'b0,
                  $sformatf("after clk rises: track_a %b track_b %b latch %b",
                            track_a, track_b, latch));
    end

    always @(negedge clk) begin
        #1;
        if (scoring && rst_n === 1'b1 && slow_window())
            check(track_a === 1'b0 && track_b === 1'b1 && latch === 1'b0,
                  $sformatf("after clk falls in a slow window: track_a %b track_b %b latch %b",
                            track_a, track_b, latch));
        else if (scoring && rst_n === 1'b1)
            check(track_a === 1'b0 && track_b === 1'b0 && latch === 1'b1,
                  $sformatf("after clk falls: track_a %b track_b %b latch %b",
                            track_a, track_b, latch));
    end

    always @(posedge done) begin
        #1;
        if (scoring && rst_n === 1'b1 && clk === 1'b0 && !slow_window())
            check(track_a === 1'b1 && latch === 1'b0,
                  $sformatf("after done rises: track_a %b latch %b", track_a, latch));
    end

    // Clock
    initial begin
        #(HALF_NS);
        forever #(HALF_NS) clk = !clk;
    end

    // Inputs change in the low phase, away from the rising edge
    task automatic next_cycle();
        @(negedge clk);
        #(INPUT_NS);
    endtask

    task automatic settle_step();
        @(posedge clk);
        #5;
    endtask

    task automatic apply_reset();
        next_cycle();
        rst_n = 1'b0;
        #100;
        check(code === 5'd16 && code_out === 5'd16, $sformatf("code %0d after reset", code));
        rst_n = 1'b1;
        #1;
        check(latch === 1'b1 && track_a === 1'b0,
              $sformatf("flag not cleared by reset: latch %b track_a %b", latch, track_a));
    endtask

    task automatic load(input int start);
        next_cycle();
        mode = LOAD;
        code_in = 5'(start);
        next_cycle();
        mode = RUN;
    endtask

    // Climb and dither
    // From start the code must reach best within the distance plus two steps
    // (one away, one back), then stay within one code of it.
    task automatic climb(input int best, input int start, input bit from_reset);
        int previous;
        int reached;
        int cycles;
        int distance;

        plant.best_code = best;
        if (from_reset) begin
            apply_reset();
            start = 16;
        end else begin
            load(start);
        end
        $display("climb from %0d to best %0d", start, best);

        distance = start > best ? start - best : best - start;
        cycles = distance + 2 + DITHER_CYCLES;
        previous = start;
        reached = 0;
        for (int k = 1; k <= cycles; k++) begin
            settle_step();
            check(code == previous + 1 || code + 1 == previous,
                  $sformatf("run step from %0d to %0d", previous, code));
            if (reached == 0 && code == best)
                reached = k;
            if (reached != 0)
                check(code + 1 >= best && code <= best + 1,
                      $sformatf("code %0d strays from best %0d", code, best));
            previous = code;
        end
        check(reached != 0 && reached <= distance + 2,
              $sformatf("best %0d from %0d reached after %0d steps", best, start, reached));
    endtask

    // Top end
    // Loaded at 31 and stepped up, the code must turn back, not wrap. The
    // bottom end is met by the climb to best 0.
    task automatic turn_at(input int start, input int best, input int expected);
        plant.best_code = best;
        load(start);
        settle_step();
        check(code == expected,
              $sformatf("first run step from %0d: code %0d, expected %0d", start, code, expected));
    endtask

    // Modes
    function automatic int load_value(input int k);
        case (k)
            0: return 0;
            1: return 31;
            2: return 7;
            3: return 21;
            4: return 16;
            default: return 9;
        endcase
    endfunction

    task automatic load_follows();
        int value;

        $display("load follows code_in");
        next_cycle();
        mode = LOAD;
        for (int k = 0; k < 6; k++) begin
            value = load_value(k);
            code_in = 5'(value);
            settle_step();
            check(code == value, $sformatf("load %0d: code %0d", value, code));
            next_cycle();
        end
        mode = RUN;
    endtask

    task automatic freeze_holds();
        int held;

        $display("freeze holds the code");
        plant.best_code = 26;
        load(12);
        repeat (3) settle_step();
        next_cycle();
        mode = FREEZE;
        settle_step();
        held = code;
        repeat (6) begin
            settle_step();
            check(code == held, $sformatf("freeze: code %0d, held %0d", code, held));
        end
        next_cycle();
        mode = RUN;
    endtask

    task automatic step_wraps();
        int expected;

        $display("step counts up and wraps from 31 to 0");
        load(27);
        mode = STEP;
        expected = 27;
        repeat (8) begin
            settle_step();
            expected = (expected + 1) % 32;
            check(code == expected, $sformatf("step: code %0d, expected %0d", code, expected));
        end
        next_cycle();
        mode = RUN;
    endtask

    // Step between run steps
    // A step up past the best reads as a fall, which the next run step must
    // ignore, so the code keeps its earlier direction down.
    task automatic step_then_run();
        $display("one step between run steps");
        plant.best_code = 10;
        load(20);
        repeat (4) settle_step();
        next_cycle();
        mode = STEP;
        next_cycle();
        mode = RUN;
        settle_step();
        check(code == 18, $sformatf("run step after the step to 19: code %0d, expected 18", code));
        settle_step();
        check(code == 17, $sformatf("second run step: code %0d, expected 17", code));
    endtask

    // Every ordered pair of modes, three clocks each, with code_in moving
    // The order is a de Bruijn sequence over the four modes, so each pair
    // occurs once, and the reference model checks every clock.
    localparam logic [33:0] MODE_ORDER = {RUN, RUN, LOAD, RUN, FREEZE, RUN, STEP, LOAD, LOAD,
                                          FREEZE, LOAD, STEP, FREEZE, FREEZE, STEP, STEP, RUN};

    task automatic mode_changes();
        int next_in;

        $display("every change of mode");
        plant.best_code = 20;
        next_in = 5;
        for (int k = 16; k >= 0; k--) begin
            repeat (3) begin
                next_cycle();
                mode = MODE_ORDER[2 * k +: 2];
                code_in = 5'(next_in);
                next_in = (next_in * 13 + 7) % 32;
            end
        end
        next_cycle();
        mode = RUN;
    endtask

    // Stray done, 100 ns into a phase and held for the caller's check
    task automatic raise_done();
        #100;
        plant.done = 1'b1;
        #10;
    endtask

    // Done while the clock is high
    // The clock level clears the flag, so a late done must not raise track_a.
    task automatic late_done();
        $display("done while the clock is high");
        @(posedge clk);
        raise_done();
        check(track_a === 1'b0 && latch === 1'b0,
              $sformatf("done with clk high: track_a %b latch %b", track_a, latch));
        plant.done = 1'b0;
    endtask

    // Silent comparator
    // With no done, latch stays high until the clock rises and A never tracks.
    task automatic silent_comparator();
        $display("comparator gives no answer");
        @(posedge clk);
        #100;
        plant.answering = 1'b0;
        @(negedge clk);
        #100;
        check(latch === 1'b1 && track_a === 1'b0,
              $sformatf("no done, late in the low phase: latch %b track_a %b", latch, track_a));
        @(posedge clk);
        #1;
        check(latch === 1'b0 && track_a === 1'b0,
              $sformatf("no done, after clk rises: latch %b track_a %b", latch, track_a));
        plant.answering = 1'b1;
    endtask

    // One answered step
    // The comparator answers rose for the step of the last rise. With clocks
    // above one, the code holds and B tracks over the window, with A held and
    // latch low, and the window ends in one latch.
    task automatic answer_step(input bit rose, input int clocks);
        int      previous;
        int      rises;
        realtime fall_at;

        plant.scripted_dec = rose;
        previous = code;
        rises = latch_rises;
        fall_at = $realtime - 5 + (clocks - 0.5) * 2 * HALF_NS;
        #0.5;
        while ($realtime < fall_at) begin
            check(track_a === 1'b0 && track_b === 1'b1 && latch === 1'b0 && code == previous,
                  $sformatf("slow window: track_a %b track_b %b latch %b, code %0d from %0d",
                            track_a, track_b, latch, code, previous));
            #1;
        end
        settle_step();
        check(latch_rises - rises == 1,
              $sformatf("%0d latches in a window of %0d clocks", latch_rises - rises, clocks));
        check(code == previous + 1 || code + 1 == previous,
              $sformatf("step after %0d clocks from %0d to %0d", clocks, previous, code));
    endtask

    // Stray done in a window
    // A done pulse in the first low phase of a window must not let A track.
    task automatic stray_done();
        @(negedge clk);
        raise_done();
        check(track_a === 1'b0 && track_b === 1'b1,
              $sformatf("stray done in a window: track_a %b track_b %b", track_a, track_b));
        plant.done = 1'b0;
    endtask

    // Slow step from a loaded code
    // The first run step has no decision; four falls then enter the slow step.
    task automatic enter_slow(input int start);
        plant.scripted = 1'b1;
        load(start);
        settle_step();
        repeat (REVERSALS) answer_step(1'b0, 1);
    endtask

    // Entry and return
    task automatic slow_entry();
        $display("slow step after four falls, not three, and back on a rise");
        plant.scripted = 1'b1;
        load(16);
        settle_step();
        repeat (REVERSALS - 1) answer_step(1'b0, 1);
        answer_step(1'b1, 1);
        repeat (REVERSALS) answer_step(1'b0, 1);
        $display("slow step entered at code %0d, %0d clocks a step", code, slow_clocks);
        fork
            answer_step(1'b0, slow_clocks);
            stray_done();
        join
        answer_step(1'b0, slow_clocks);
        answer_step(1'b1, slow_clocks);
        repeat (REVERSALS) answer_step(1'b0, 1);
        answer_step(1'b1, slow_clocks);
        answer_step(1'b0, 1);
        plant.scripted = 1'b0;
    endtask

    // A mode change in a window
    // The mode is taken at the next rise, whose low phase must then decide.
    task automatic leave_slow(input logic [1:0] leaving);
        $display("mode %b leaves the slow step", leaving);
        enter_slow(12);
        next_cycle();
        check(track_b === 1'b1 && latch === 1'b0,
              $sformatf("in the slow window: track_b %b latch %b", track_b, latch));
        mode = leaving;
        code_in = 5'd9;
        next_cycle();
        check(track_b === 1'b0 && track_a === 1'b1,
              $sformatf("after mode %b: track_b %b track_a %b", leaving, track_b, track_a));
        mode = RUN;
        settle_step();
        repeat (REVERSALS) answer_step(1'b0, 1);
        answer_step(1'b0, slow_clocks);
        plant.scripted = 1'b0;
    endtask

    task automatic reset_leaves_slow();
        $display("reset leaves the slow step");
        enter_slow(12);
        next_cycle();
        check(track_b === 1'b1 && latch === 1'b0,
              $sformatf("in the slow window: track_b %b latch %b", track_b, latch));
        apply_reset();
        check(track_b === 1'b0, $sformatf("after reset in a window: track_b %b", track_b));
        plant.scripted = 1'b1;
        settle_step();
        repeat (REVERSALS) answer_step(1'b0, 1);
        plant.scripted = 1'b0;
    endtask

    // Slow store
    // Both tuners start from reset at 16 with the best at 13 and the store
    // settled. The slow step must reach the best and then stay within one
    // code of it; the plain search must dither between 16 and 17.
    task automatic slow_store();
        int reached;
        int plain_reached;

        $display("slow store, best 13 from reset, with and without the slow step");
        plant.best_code = 13;
        plain_plant.best_code = 13;
        apply_reset();
        plant.settle(SLOW_STORE_CLOCKS, SLOW_STORE_STEP_UV);
        plain_plant.settle(SLOW_STORE_CLOCKS, SLOW_STORE_STEP_UV);
        reached = 0;
        plain_reached = 0;
        for (int k = 1; k <= SLOW_STORE_RUN; k++) begin
            settle_step();
            if (reached == 0 && code == 13)
                reached = k;
            if (plain_reached == 0 && plain_code == 13)
                plain_reached = k;
            check(plain_code == 16 || plain_code == 17,
                  $sformatf("slow store: the plain search moved to %0d", plain_code));
            if (k > SLOW_STORE_RUN - SLOW_STORE_TAIL)
                check(code >= 12 && code <= 14,
                      $sformatf("slow store: code %0d strays from best 13 after %0d clocks", code, k));
        end
        $display("slow store: best reached after %0d clocks with the slow step, %0d without",
                 reached, plain_reached);
        check(reached != 0 && reached <= SLOW_STORE_REACH,
              $sformatf("slow store: best 13 reached after %0d clocks", reached));
        check(plain_reached == 0,
              $sformatf("slow store: the plain search reached best 13 after %0d clocks", plain_reached));
        plant.settle(0, 0);
        plain_plant.settle(0, 0);
    endtask

    // Watchdog
    initial begin
        #(LAST_NS);
        $display("tuner bench: stopped at %0d ns before the end", LAST_NS);
        $finish;
    end

    // Sequence
    initial begin
        #1;
        rst_n = 1'b1;
        mode = RUN;
        code_in = 5'd0;
        #10;
        rst_n = 1'b0;
        #1;
        scoring = 1'b1;
        #100;
        rst_n = 1'b1;

        climb(22, 16, 1'b1);
        climb(13, 16, 1'b1);
        climb(13, 5, 1'b0);
        climb(13, 24, 1'b0);
        climb(31, 26, 1'b0);
        climb(0, 5, 1'b0);

        $display("turn at the top of the bank");
        turn_at(31, 31, 30);

        load_follows();
        freeze_holds();
        step_wraps();
        step_then_run();
        mode_changes();
        late_done();
        silent_comparator();
        slow_entry();
        leave_slow(LOAD);
        leave_slow(FREEZE);
        leave_slow(STEP);
        reset_leaves_slow();
        slow_store();
        climb(9, 3, 1'b0);

        next_cycle();
        $display("tuner bench: %0d failures in %0d checks", failures, checks);
        $finish;
    end

endmodule

// Store, hold pair and comparator of one tuner

module store_plant (
    input  logic [4:0] code,
    input  logic       track_a,
    input  logic       track_b,
    input  logic       latch,
    output logic       dec = 1'b0,
    output logic       done = 1'b0
);

    localparam int STORE_LAG_NS = 20;
    localparam int DECIDE_NS = 10;
    localparam int RELEASE_NS = 2;
    localparam int STEP_UV = 10000;
    localparam int OFFSET_UV = 3000;
    localparam int PEAK_UV = 400000;
    localparam real PERIOD_NS = 500.0;

    // Store model
    // The level peaks at best_code and falls by step_uv a code. With
    // settle_clocks at 0 it follows the code STORE_LAG_NS late, so A holds the
    // level before a step; otherwise it settles with that time constant.
    int  best_code = 16;
    int  step_uv = STEP_UV;
    int  settle_clocks = 0;
    int  store_uv = 0;
    real settling_uv = 0.0;
    real decay = 0.0;

    function automatic int level(input int at_code);
        int distance;
        distance = at_code > best_code ? at_code - best_code : best_code - at_code;
        return PEAK_UV - step_uv * distance;
    endfunction

    always @(code or best_code)
        if (settle_clocks == 0)
            store_uv <= #(STORE_LAG_NS) level(code);

    // Settled store
    // The time constant is in clocks; clocks equal to 0 go back to the
    // lagged level and the bench's step a code.
    task automatic settle(input int clocks, input int step);
        settle_clocks = clocks;
        step_uv = clocks == 0 ? STEP_UV : step;
        decay = clocks == 0 ? 0.0 : $exp(-1.0 / (clocks * PERIOD_NS));
        settling_uv = level(code);
        store_uv = level(code);
    endtask

    // One update a nanosecond, a quarter nanosecond past the edges
    initial #0.25 forever begin
        #1;
        if (settle_clocks > 0) begin
            settling_uv = level(code) + (settling_uv - level(code)) * decay;
            store_uv = int'(settling_uv);
        end
    end

    // Hold pair
    int held_a = 0;
    int held_b = 0;

    always @(track_a or store_uv)
        if (track_a === 1'b1)
            held_a = store_uv;

    always @(track_b or store_uv)
        if (track_b === 1'b1)
            held_b = store_uv;

    // Comparator
    // A rise must beat OFFSET_UV, so a flat step reads as a fall. A scripted
    // answer stands in for the store when set.
    bit answering = 1'b1;
    bit scripted = 1'b0;
    bit scripted_dec = 1'b0;

    always @(posedge latch) begin
        if (answering) begin
            #(DECIDE_NS);
            if (latch === 1'b1) begin
                dec  = scripted ? scripted_dec : (held_b - held_a) > OFFSET_UV;
                done = 1'b1;
            end
        end
    end

    always @(negedge latch)
        #(RELEASE_NS) done = 1'b0;

endmodule
