// Digital top around the model
`timescale 1ns / 1ps

module logic_bench;

    localparam real HALF_NS = 488.28125;
    localparam int  SETTLE = 256;
    localparam int  STEP = 4128;
    localparam int  DISCARD = 32;
    localparam int  WINDOW = 4096;
    localparam int  DONE_CYCLE = 20896;
    localparam int  HOLD_CYCLES = 2 * STEP;
    localparam int  LIMIT_CYCLES = 3 * DONE_CYCLE;
    localparam real COUNT_VOLTS = 0.8 / 2048.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       recal = 1'b0;
    real        vin = 0.0;
    logic       model_bs;
    logic [4:0] trim;
    logic       cal_short, cal_done, cal_sat;
    real        x1, x2, offset;

    // Bench-only bit source and trim override
    logic       from_pattern = 1'b0;
    logic       pattern_bs = 1'b0;
    logic       sweeping = 1'b0;
    logic [4:0] sweep_code = 5'd16;
    logic       bs;
    logic [4:0] model_trim;

    assign bs = from_pattern ? pattern_bs : model_bs;
    assign model_trim = sweeping ? sweep_code : trim;

    logic signed [25:0] data;
    logic               valid, settled, modulator_lp;

    girdlesigma_digital digital (
        .clk(clk), .rst_n(rst_n), .bs(bs), .recal(recal), .osr(2'b01), .lp(1'b0),
        .trim(trim), .cal_short(cal_short), .cal_done(cal_done), .cal_sat(cal_sat),
        .modulator_lp(modulator_lp), .data(data), .valid(valid), .settled(settled)
    );

    girdlesigma_model model (
        .clk(clk), .rst(!rst_n), .cal_short(cal_short), .trim(model_trim), .vin(vin),
        .bs(model_bs), .x1(x1), .x2(x2), .offset(offset)
    );

    string case_name = "";
    int    failures = 0;
    int    misses = 0;
    int    edge_count = 0;
    int    gated_edges = 0;
    bit    gate_watch = 1'b0;
    int    counts [5];
    bit    place_last = 1'b0;
    bit    discard_bs = 1'b0;

    task automatic fail(string text);
        failures++;
        $display("FAIL %s: %s", case_name, text);
    endtask

    task automatic miss(string text);
        misses++;
        $display("MISS %s: %s", case_name, text);
    endtask

    // Clock, from half a period in, once the model has read its parameters
    initial begin
        #(HALF_NS);
        forever begin
            clk = 1'b1;
            #(HALF_NS);
            clk = 1'b0;
            #(HALF_NS);
        end
    end


    // Pattern bit of a cycle, numbered from the first edge after release
    function automatic bit pattern_bit(int cycle);
        int position = cycle - SETTLE - 1;
        int step = position / STEP;
        int index = position % STEP - DISCARD;
        if (position < 0 || step >= 5)
            return 1'b0;
        if (index < 0)
            return discard_bs;
        if (place_last)
            return index >= WINDOW - counts[4 - step];
        return index < counts[4 - step];
    endfunction

    // Count rising edges since reset was released, and drive the pattern
    // The pattern bit is valid only around the falling edge and inverted for
    // the rest of the cycle, so that a controller that samples it anywhere
    // else counts the wrong value.
    always @(posedge clk) begin
        bit value;
        if (rst_n) edge_count = edge_count + 1;
        else       edge_count = 0;
        if (from_pattern) begin
            value = pattern_bit(edge_count + 1);
            pattern_bs = !value;
            #(HALF_NS - 50.0);
            pattern_bs = value;
            #(100.0);
            pattern_bs = !value;
        end
    end

    // Watch the calibration sequence's clock after cal_done
    // The clock pulse that sets cal_done ends at the next falling edge, so the
    // watch opens just after it and closes in the cycle in which recal restarts
    // the sequence.
    always @(negedge clk) begin
        #1;
        if (!rst_n || digital.controller.restart) gate_watch = 1'b0;
        else if (cal_done === 1'b1)               gate_watch = 1'b1;
    end

    always @(digital.controller.sequence_clk) begin
        if (gate_watch) begin
            gated_edges++;
            if (gated_edges == 1)
                fail($sformatf("the calibration sequence's clock moved at edge %0d, after cal_done", edge_count));
        end
    end

    // Check that no word is flagged settled while the input is shorted
    always @(negedge clk) begin
        if (cal_short === 1'b1 && settled !== 1'b0)
            fail($sformatf("settled is %b with cal_short high at edge %0d", settled, edge_count));
    end

    // Whole-number and real plusargs
    function automatic int whole(string name, int fallback);
        int value;
        if (!$value$plusargs({name, "=%d"}, value))
            return fallback;
        return value;
    endfunction

    function automatic real volts(string name, real fallback);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            return fallback;
        return value;
    endfunction

    // Wait for one rising edge and the registers' update after it
    task automatic next_edge();
        @(posedge clk);
        #1;
    endtask

    // Release reset at a falling edge
    task automatic release_reset();
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    // Run from a start edge to cal_done and check the sequence on the way
    // The trim code may change only where a step ends, and cal_done must rise
    // exactly DONE_CYCLE edges after the start.
    task automatic follow_calibration(int start, int recal_edge, int recal_cycles, int reset_edge, int reset_cycles,
                                      output int done_edge);
        logic [4:0] last_trim = trim;
        bit restarting = cal_done === 1'b1;
        int since;
        done_edge = -1;
        while (done_edge < 0) begin
            if (edge_count > start + LIMIT_CYCLES) begin
                fail($sformatf("no cal_done within %0d cycles", LIMIT_CYCLES));
                return;
            end

            // Raise recal, or pull reset, where the case asks
            if (edge_count == recal_edge) begin
                recal = 1'b1;
                $display("%s: recal raised after edge %0d", case_name, edge_count);
            end
            if (recal_edge >= 0 && edge_count == recal_edge + recal_cycles)
                recal = 1'b0;
            if (edge_count == reset_edge) begin
                #(HALF_NS / 2);
                rst_n = 1'b0;
                #1;
                if (trim !== 5'd16 || cal_short !== 1'b1 || cal_done !== 1'b0 || cal_sat !== 1'b0)
                    fail($sformatf("reset did not clear the outputs at once: trim %0d cal_short %b cal_done %b cal_sat %b",
                                   trim, cal_short, cal_done, cal_sat));
                repeat (reset_cycles) @(negedge clk);
                if (trim !== 5'd16 || cal_short !== 1'b1 || cal_done !== 1'b0 || cal_sat !== 1'b0)
                    fail("outputs moved while reset was held");
                rst_n = 1'b1;
                $display("%s: reset pulled after edge %0d for %0d cycles", case_name, reset_edge, reset_cycles);
                start = 0;
                reset_edge = -1;
                last_trim = trim;
            end

            next_edge();
            since = edge_count - start;

            // A restart by recal comes two edges after the edge that first sees it
            if (recal_edge >= 0 && edge_count == recal_edge + 3) begin
                if (trim !== 5'd16 || cal_short !== 1'b1 || cal_done !== 1'b0 || cal_sat !== 1'b0)
                    fail($sformatf("recal did not restart the sequence at edge %0d", edge_count));
                start = edge_count;
                since = 0;
                last_trim = trim;
                restarting = 1'b0;
                $display("%s: sequence restarted at edge %0d", case_name, edge_count);
            end

            // Until a recal after cal_done takes effect, the outputs hold
            if (restarting) begin
                if (cal_done !== 1'b1 || cal_short !== 1'b0 || trim !== last_trim)
                    fail($sformatf("outputs moved at edge %0d, before the restart by recal", edge_count));
                continue;
            end

            if (trim !== last_trim) begin
                if (since < SETTLE + STEP || (since - SETTLE) % STEP != 0)
                    fail($sformatf("trim moved from %0d to %0d at cycle %0d of the sequence", last_trim, trim, since));
                last_trim = trim;
            end
            if (cal_done === 1'b1) begin
                done_edge = since;
                if (since != DONE_CYCLE)
                    fail($sformatf("cal_done rose at cycle %0d, not %0d", since, DONE_CYCLE));
            end else if (cal_short !== 1'b1 || cal_sat !== 1'b0 || cal_done !== 1'b0) begin
                fail($sformatf("cal_short %b, cal_sat %b before cal_done at cycle %0d", cal_short, cal_sat, since));
            end
        end
    endtask

    // Hold after cal_done
    // By the end of the hold the decimator has run 64 words on converted
    // input, so its words must be flagged settled.
    task automatic check_hold(logic [4:0] code, logic saturated);
        repeat (HOLD_CYCLES) begin
            next_edge();
            if (trim !== code || cal_short !== 1'b0 || cal_done !== 1'b1 || cal_sat !== saturated) begin
                fail($sformatf("outputs moved after cal_done: trim %0d cal_short %b cal_done %b cal_sat %b",
                               trim, cal_short, cal_done, cal_sat));
                return;
            end
        end
        if (settled !== 1'b1)
            fail($sformatf("settled is %b %0d cycles after cal_done", settled, HOLD_CYCLES));
    endtask

    // Trial codes of a search on the pattern's counts
    task automatic check_trials();
        logic [4:0] kept = 5'd0;
        logic [4:0] trial;
        for (int step = 0; step < 5; step++) begin
            trial = kept | (5'd1 << (4 - step));
            if (step > 0) begin
                while (edge_count < SETTLE + step * STEP)
                    next_edge();
                if (trim !== trial)
                    fail($sformatf("step %0d tried code %0d, not %0d", step, trim, trial));
            end
            if (counts[4 - step] > WINDOW / 2)
                kept = trial;
        end
    endtask

    // Offset at every code, read from the model with the trim overridden
    task automatic sweep(output real offsets [32]);
        sweeping = 1'b1;
        for (int code = 0; code < 32; code++) begin
            sweep_code = code[4:0];
            #1;
            offsets[code] = offset;
        end
        sweeping = 1'b0;
    endtask

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Chosen code against the model's offsets
    // A residual more than two counts above the best code's fails, since the
    // rounding is budgeted at half a code plus one count. One more than one
    // count above is a miss, which the driver counts unless the case is listed.
    // cal_sat must follow an offset clearly out of the range.
    task automatic judge_model(logic [4:0] code, logic saturated, real limit_mv);
        real offsets [32];
        real best, residual;
        bit  beyond_range, within_range;
        sweep(offsets);
        best = magnitude(offsets[0]);
        for (int index = 1; index < 32; index++)
            if (magnitude(offsets[index]) < best)
                best = magnitude(offsets[index]);
        residual = magnitude(offsets[code]);
        $display("%s: code %0d, saturated %0d, offset %.4f mV at code 16, %.4f mV after, best %.4f mV",
                 case_name, code, saturated, 1e3 * offsets[16], 1e3 * offsets[code], 1e3 * best);
        if (limit_mv > 0.0) begin
            if (residual > 1e-3 * limit_mv)
                fail($sformatf("residual %.4f mV exceeds %.4f mV", 1e3 * residual, limit_mv));
        end else if (residual > best + 2.0 * COUNT_VOLTS) begin
            fail($sformatf("residual %.4f mV, more than two counts above the best %.4f mV", 1e3 * residual, 1e3 * best));
        end else if (residual > best + COUNT_VOLTS) begin
            miss($sformatf("residual %.4f mV, more than one count above the best %.4f mV", 1e3 * residual, 1e3 * best));
        end
        beyond_range = offsets[31] > 2.0 * COUNT_VOLTS || offsets[0] < -2.0 * COUNT_VOLTS;
        within_range = offsets[31] < -2.0 * COUNT_VOLTS && offsets[0] > 2.0 * COUNT_VOLTS;
        if (beyond_range && !saturated)
            fail("offset beyond the trim range without cal_sat");
        if (within_range && saturated)
            fail("cal_sat with the offset inside the trim range");
        if (saturated && code != 5'd0 && code != 5'd31)
            fail($sformatf("cal_sat at code %0d, not at an end", code));
    endtask

    initial begin
        string source;
        int    recal_edge, recal_cycles, reset_edge, reset_cycles, done_edge, expect_code, expect_sat;
        real   limit_mv;
        logic [4:0] code;
        logic  saturated;

        if (!$value$plusargs("case=%s", case_name))
            $fatal(1, "logic_bench: +case=NAME is required");
        if (!$value$plusargs("source=%s", source))
            source = "model";
        if (source != "model" && source != "pattern")
            $fatal(1, "logic_bench: +source must be model or pattern");
        from_pattern = source == "pattern";
        for (int bit_index = 0; bit_index < 5; bit_index++)
            counts[bit_index] = whole($sformatf("count%0d", bit_index), 0);
        place_last = whole("place_last", 0) != 0;
        discard_bs = whole("discard_bs", 0) != 0;
        recal_edge = whole("recal_edge", -1);
        recal_cycles = whole("recal_cycles", 4);
        reset_edge = whole("reset_edge", -1);
        reset_cycles = whole("reset_cycles", 8);
        expect_code = whole("expect_code", -1);
        expect_sat = whole("expect_sat", -1);
        limit_mv = volts("limit_mv", 0.0);
        recal = whole("recal_at_reset", 0) != 0;
        if (from_pattern && (expect_code < 0 || expect_sat < 0))
            $fatal(1, "logic_bench: a pattern case needs +expect_code and +expect_sat");
        $display("%s: %s source", case_name, source);

        // Reset, then calibrate
        repeat (16) @(negedge clk);
        if (trim !== 5'd16 || cal_short !== 1'b1 || cal_done !== 1'b0 || cal_sat !== 1'b0)
            fail("outputs in reset are not trim 16, cal_short 1, cal_done 0, cal_sat 0");
        release_reset();
        if (recal === 1'b1)
            fork
                begin
                    repeat (DONE_CYCLE / 2) @(posedge clk);
                    recal = 1'b0;
                end
            join_none

        if (from_pattern) begin
            fork
                check_trials();
            join_none
        end
        follow_calibration(0, recal_edge, recal_cycles, reset_edge, reset_cycles, done_edge);
        code = trim;
        saturated = cal_sat;

        // A second calibration by recal after cal_done
        if (done_edge >= 0 && whole("recal_after", 0) != 0) begin
            check_hold(code, saturated);
            follow_calibration(edge_count, edge_count + 1, 2, -1, 0, done_edge);
            if (trim !== code)
                fail($sformatf("recal after cal_done chose %0d, the first calibration %0d", trim, code));
        end

        // Judge the result
        if (done_edge >= 0) begin
            check_hold(code, saturated);
            if (from_pattern) begin
                $display("%s: code %0d, saturated %0d", case_name, code, saturated);
                if (int'(code) != expect_code || int'(saturated) != expect_sat)
                    fail($sformatf("chose code %0d, saturated %0d, expected %0d, %0d",
                                   code, saturated, expect_code, expect_sat));
            end else begin
                judge_model(code, saturated, limit_mv);
            end
        end

        $display("%s: %0d edges of the sequence clock after cal_done", case_name, gated_edges);
        $display("%s: %0d failures, %0d misses", case_name, failures, misses);
        $display("case_misses = %0d", misses);
        $display("case_failures = %0d", failures);
        $finish;
    end

endmodule
