// Trim search against a model of the analog path
`timescale 1ns / 1ps

module trim_sar_tb;

    localparam real PERIOD_NS = 50.0;
    localparam real FILTER_TAU_NS = 20.0;
    localparam int SEED = 20240611;

    localparam int SEQUENCE_CYCLES = 79;
    localparam int CYCLE_LIMIT = 100;
    // edge that decides bit 5: synchroniser, settling, trial edge, one bit window
    localparam int FIRST_RESOLVE_CYCLE = 2 + 4 + 1 + 12;
    localparam int HOLD_CYCLES = 10;

    // noise in milli-codes: sigma 0.15 code, cut at 0.45 code
    localparam int NOISE_SIGMA = 150;
    localparam int NOISE_BOUND = 450;
    localparam int COMPARATOR_SIGMA = 500;
    localparam int COMPARATOR_BOUND = 1500;

    // Decisions can differ from the noise-free model only within this distance of the
    // flip point: the noise bound plus the filter residual after five cycles (below 0.001).
    localparam real MARGIN = 0.5;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp = 1'b0;
    logic [5:0] code;
    logic       done;

    int  seed = SEED;
    int  failures = 0;
    int  searches = 0;
    int  planned = 0;

    real offset_codes = 0.0;
    real comparator_offset_codes = 0.0;
    real filtered_code = 32.0;
    logic [6:0] wrong_votes = '0;
    int  latch_count = 0;

    trim_sar dut (
        .clk  (clk),
        .rst_n(rst_n),
        .cmp  (cmp),
        .code (code),
        .done (done)
    );

    // Clean clock, 20 MHz
    always #(PERIOD_NS / 2) clk = ~clk;

    always @(clk) begin
        if ($isunknown(clk)) begin
            failures++;
            $display("FAIL clock has an unknown level at %0t", $time);
        end
    end

    // Comparator
    // The code read here is the one before this edge's update, and the latched decision
    // reaches the logic on the next edge, as in the comparator's SR latch. The filter
    // has had one whole period to move toward the present code.
    always @(posedge clk) begin
        real level;
        logic decision;

        if (!$isunknown(code))
            filtered_code = code + (filtered_code - code) * $exp(-PERIOD_NS / FILTER_TAU_NS);
        level = offset_codes + comparator_offset_codes + draw_noise() - filtered_code;
        decision = level > 0.0;
        if (wrong_votes[latch_count % 7]) decision = !decision;
        latch_count++;
        cmp <= decision;
    end

    // Draw bounded Gaussian noise in codes
    function automatic real draw_noise();
        int sample;
        do sample = $dist_normal(seed, 0, NOISE_SIGMA);
        while (sample > NOISE_BOUND || sample < -NOISE_BOUND);
        return sample / 1000.0;
    endfunction

    function automatic real draw_comparator_offset();
        int sample;
        do sample = $dist_normal(seed, 0, COMPARATOR_SIGMA);
        while (sample > COMPARATOR_BOUND || sample < -COMPARATOR_BOUND);
        return sample / 1000.0;
    endfunction

    function automatic real draw_uniform(real low, real high);
        return low + (high - low) * ($unsigned($random(seed)) % 100001) / 100000.0;
    endfunction

    // Search of the model: keep a trial bit while the code is below the flip point
    function automatic int expected_code(real flip_point, bit inverted);
        int result = 0;
        for (int b = 5; b >= 0; b--) begin
            int trial = result | (1 << b);
            bit keep = flip_point - trial > 0.0;
            if (inverted) keep = !keep;
            if (keep) result = trial;
        end
        return result;
    endfunction

    function automatic int ones_in(logic [6:0] mask);
        int count = 0;
        for (int i = 0; i < 7; i++) count += mask[i];
        return count;
    endfunction

    function automatic void fail(string what);
        failures++;
        $display("FAIL %s", what);
    endfunction

    // Assert reset between edges and check it acts at once
    task automatic assert_reset(string case_name);
        @(posedge clk);
        #(PERIOD_NS * 0.3);
        rst_n = 1'b0;
        #1;
        if (code !== 6'd32 || done !== 1'b0)
            fail($sformatf("%s: reset gives code %0d and done %b, not 32 and 0", case_name, code, done));
        repeat (2) @(posedge clk);
    endtask

    // Release reset away from the edges, at a phase that moves from search to search
    task automatic release_reset();
        real phases[6] = '{3.0, 11.0, 19.0, 31.0, 38.0, 46.0};
        @(posedge clk);
        #(phases[searches % 6]);
        rst_n = 1'b1;
    endtask

    // Run one search from reset and check code, cycle count and hold
    task automatic search(real flip_point, int low, int high, string case_name);
        int cycles = 0;
        int first_unknown = 0;
        int first_moved = 0;
        int result;

        release_reset();
        while (done !== 1'b1 && cycles < CYCLE_LIMIT + 20) begin
            @(posedge clk);
            #1;
            cycles++;
            if ($isunknown(code) || $isunknown(done)) begin
                if (first_unknown == 0) first_unknown = cycles;
            end else if (cycles < FIRST_RESOLVE_CYCLE && code != 6'd32 && first_moved == 0) begin
                first_moved = cycles;
            end
        end
        searches++;

        if (first_unknown != 0)
            fail($sformatf("%s: unknown output from cycle %0d", case_name, first_unknown));
        if (first_moved != 0)
            fail($sformatf("%s: code left 32 after cycle %0d, before the first bit is decided", case_name, first_moved));

        if (done !== 1'b1) begin
            fail($sformatf("%s: no DONE within %0d cycles", case_name, cycles));
            assert_reset(case_name);
            return;
        end
        if (cycles != SEQUENCE_CYCLES)
            fail($sformatf("%s: DONE after %0d cycles, not %0d", case_name, cycles, SEQUENCE_CYCLES));

        result = code;
        if (result < low || result > high)
            fail($sformatf("%s: flip point %0.3f codes gives code %0d, expected %0d to %0d",
                           case_name, flip_point, result, low, high));

        repeat (HOLD_CYCLES) begin
            @(posedge clk);
            #1;
            if (code !== 6'(result) || done !== 1'b1) begin
                fail($sformatf("%s: code or DONE moved after DONE", case_name));
                break;
            end
        end

        assert_reset(case_name);
    endtask

    // Set the analog path and search with the noise envelope
    task automatic search_with_noise(real offset, real comparator_offset, string case_name);
        real flip_point = offset + comparator_offset;
        offset_codes = offset;
        comparator_offset_codes = comparator_offset;
        search(flip_point, expected_code(flip_point - MARGIN, 0), expected_code(flip_point + MARGIN, 0), case_name);
    endtask

    // Sweep the offset across the range and past both ends
    task automatic sweep_offsets();
        int earlier_failures = failures;
        for (int quarter = -16; quarter < 272; quarter++) begin
            real offset = quarter / 4.0;
            real comparator_offset = draw_comparator_offset();
            planned++;
            search_with_noise(offset, comparator_offset,
                              $sformatf("offset sweep at %0.2f codes, comparator %0.3f codes", offset, comparator_offset));
        end
        $display("offset sweep: 288 searches from -4 to 67.75 codes, %0d failures", failures - earlier_failures);
    endtask

    // Cut a search with reset at every cycle, then search again
    task automatic reset_mid_search();
        int earlier_failures = failures;
        for (int cut = 1; cut < SEQUENCE_CYCLES; cut++) begin
            real first = draw_uniform(-2.0, 66.0);
            real second = draw_uniform(-2.0, 66.0);
            string case_name = $sformatf("reset after cycle %0d of a search at %0.2f codes", cut, first);

            offset_codes = first;
            comparator_offset_codes = draw_comparator_offset();
            release_reset();
            repeat (cut - 1) @(posedge clk);
            assert_reset(case_name);

            planned++;
            search_with_noise(second, draw_comparator_offset(),
                              $sformatf("%s, next search at %0.2f codes", case_name, second));
        end
        $display("reset in mid-search: %0d cuts, %0d failures", SEQUENCE_CYCLES - 1, failures - earlier_failures);
    endtask

    // Flip a fixed pattern of the comparator's decisions
    // Every window of seven consecutive decisions then holds exactly as many wrong
    // votes as the mask, whatever the phase of the search. The flip points sit half
    // a code from any code, so the noise never decides a vote.
    task automatic wrong_vote_patterns(int wrong, bit inverted);
        real flip_points[7] = '{31.5, 32.5, 0.5, 63.5, 10.5, 47.5, 21.5};
        int earlier_failures = failures;
        int masks = 0;
        for (int mask = 1; mask < 128; mask++) begin
            if (ones_in(7'(mask)) != wrong) continue;
            masks++;
            foreach (flip_points[i]) begin
                int expected = expected_code(flip_points[i], inverted);
                wrong_votes = 7'(mask);
                offset_codes = flip_points[i];
                comparator_offset_codes = 0.0;
                planned++;
                search(flip_points[i], expected, expected,
                       $sformatf("%0d wrong votes of 7 (mask %07b) at %0.1f codes", wrong, 7'(mask), flip_points[i]));
            end
        end
        wrong_votes = '0;
        $display("%0d wrong votes of 7: %0d masks at 7 flip points, %0d failures", wrong, masks, failures - earlier_failures);
    endtask

    initial begin
        $display("logic bench: trim_sar against the analog path model, seed %0d", SEED);
        #5 rst_n = 1'b0;
        repeat (3) @(posedge clk);

        sweep_offsets();
        reset_mid_search();
        for (int wrong = 1; wrong <= 3; wrong++) wrong_vote_patterns(wrong, 0);

        // a wrong majority must turn every bit
        wrong_vote_patterns(4, 1);

        if (searches != planned)
            fail($sformatf("%0d searches run of %0d planned", searches, planned));
        $display("logic bench: %0d searches", searches);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
