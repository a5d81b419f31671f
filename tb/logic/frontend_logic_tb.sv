// Front-end logic against a model of the analog path under light
`timescale 1ns / 1ps

module frontend_logic_tb;

    localparam real PERIOD_NS = 50.0;
    localparam int SEED = 20251223;

    // analog path
    localparam real TRIM_STEP_MV = 2.0;
    localparam real GAIN_MV_PER_UA = 3.4;
    localparam real SQUARE_MV_PER_UA2 = -0.0088;
    localparam real DC_STEP_UA = 0.125;
    localparam real NOISE_UV = 180.0;
    localparam int COMPARATOR_SIGMA_UV = 1000;
    localparam int COMPARATOR_BOUND_UV = 3000;

    // PRBS-7 at 1.25 Gb/s, filtered in half-bit steps: 62.5 bits a clock period
    localparam int PATTERN_BITS = 127;
    localparam int PATTERN_ONES = 64;
    localparam real HALF_BIT_NS = 0.4;
    localparam int HALF_BITS_PER_CYCLE = 125;

    // filter capacitance after DONE against that of the search, 12 pF to 1.75 pF a side
    localparam real TRACK_RATIO = 12.0 / 1.75;

    // sequence and judgement
    localparam int SEQUENCE_CYCLES = 79;
    localparam int CYCLE_LIMIT = 100;
    localparam int FIRST_RESOLVE_CYCLE = 2 + 4 + 1 + 12;
    localparam int ACQUISITION_CYCLES = 200;
    localparam int SETTLE_CYCLES = 600;
    localparam int WINDOW_CYCLES = 1016;
    localparam real CENTRING_MV = 3.0;
    localparam int CODE_MAX = 1023;
    localparam real MARGIN_CODES = 0.5;
    localparam int SLOW_GEAR_WAIT = 512;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp = 1'b0;
    logic [5:0] code;
    logic       done;
    logic [9:0] dc_code;
    logic       la_hold;

    int  seed = SEED;
    int  hold_cycles = 0;
    int  hold_at_window_end = 0;
    int  failures = 0;
    int  code_steps = 0;
    int  judged_cycles = 0;
    int  judged_windows = 0;
    real worst_acquisition = 0.0;
    real worst_centring_mv = 0.0;

    real tau_ns = 17.5;
    real untrimmed_mv = 0.0;
    real comparator_offset_mv = 0.0;
    real light_ua = 0.0;
    real pattern_low_ua = 0.0;
    real pattern_swing_ua = 0.0;
    bit  pattern_on = 1'b0;
    int  phase = 0;
    real filtered_mv = 0.0;
    real held_mv = 0.0;
    bit  tracking = 1'b0;
    bit  pattern[PATTERN_BITS];

    frontend_logic dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .cmp    (cmp),
        .code   (code),
        .done   (done),
        .dc_code(dc_code),
        .la_hold(la_hold)
    );

    // Clean clock, 20 MHz
    always #(PERIOD_NS / 2) clk = ~clk;

    // Fill one period of x^7 + x^6 + 1 from seed 0x7F, as tb/prbs7.py
    initial begin
        logic [6:0] state;
        state = 7'h7f;
        for (int i = 0; i < PATTERN_BITS; i++) begin
            pattern[i] = state[6];
            state = {state[5:0], state[6] ^ state[5]};
        end
    end

    // Photocurrent averaged over the pattern, or the steady light
    function automatic real mean_light_ua();
        if (pattern_on) return pattern_low_ua + pattern_swing_ua * PATTERN_ONES / PATTERN_BITS;
        return light_ua;
    endfunction

    // Output at a steady photocurrent, at the codes on the pins now
    // The square term is the post-amplifier's compression under light. A 0 to 100 uA pattern
    // averages 22 mV below steady light of its mean, against 18 mV in the receiver deck at tt.
    function automatic real level_mv(real current_ua);
        real residual_ua = current_ua - DC_STEP_UA * real'(dc_code);
        return untrimmed_mv - TRIM_STEP_MV * (real'(code) - 32.0)
               + residual_ua * GAIN_MV_PER_UA + residual_ua * residual_ua * SQUARE_MV_PER_UA2;
    endfunction

    // Mean output over the pattern, or at the steady light
    function automatic real output_mean_mv();
        if (!pattern_on) return level_mv(light_ua);
        return (PATTERN_ONES * level_mv(pattern_low_ua + pattern_swing_ua)
                + (PATTERN_BITS - PATTERN_ONES) * level_mv(pattern_low_ua)) / PATTERN_BITS;
    endfunction

    function automatic real filter_tau_ns();
        return tracking ? tau_ns * TRACK_RATIO : tau_ns;
    endfunction

    // Comparator through the filter
    // The codes read here are those before this edge's update, held for the whole
    // period, and the latched decision reaches the logic on the next edge.
    always @(posedge clk) begin
        real target;
        real decay;
        real noise;

        // Test each vector alone: Icarus reads $isunknown of a concatenation as true here.
        // Switch the tracking capacitors with DONE. They hold the level at which they were
        // opened, and closing them shares charge with the filter node.
        if (done === 1'b1 && !tracking) begin
            filtered_mv = held_mv + (filtered_mv - held_mv) / TRACK_RATIO;
            tracking = 1'b1;
        end else if (done !== 1'b1 && tracking) begin
            held_mv = filtered_mv;
            tracking = 1'b0;
        end

        if (!$isunknown(code) && !$isunknown(dc_code)) begin
            if (pattern_on) begin
                decay = $exp(-HALF_BIT_NS / filter_tau_ns());
                for (int i = 0; i < HALF_BITS_PER_CYCLE; i++) begin
                    target = level_mv(pattern_low_ua + (pattern[phase / 2] ? pattern_swing_ua : 0.0));
                    filtered_mv = target + (filtered_mv - target) * decay;
                    phase = (phase + 1) % (2 * PATTERN_BITS);
                end
            end else begin
                target = level_mv(light_ua);
                filtered_mv = target + (filtered_mv - target) * $exp(-PERIOD_NS / filter_tau_ns());
                phase = (phase + HALF_BITS_PER_CYCLE) % (2 * PATTERN_BITS);
            end
        end
        noise = $dist_normal(seed, 0, int'(NOISE_UV)) / 1000.0;
        cmp <= filtered_mv + noise - comparator_offset_mv > 0.0;
    end

    function automatic void fail(string what);
        failures++;
        $display("FAIL %s", what);
    endfunction

    function automatic real draw_uniform(real low, real high);
        return low + (high - low) * ($unsigned($random(seed)) % 100001) / 100000.0;
    endfunction

    function automatic real draw_comparator_offset();
        int sample;
        do sample = $dist_normal(seed, 0, COMPARATOR_SIGMA_UV);
        while (sample > COMPARATOR_BOUND_UV || sample < -COMPARATOR_BOUND_UV);
        return sample / 1000.0;
    endfunction

    // Search of the model: keep a trial bit while the code is below the flip point
    function automatic int expected_code(real flip_point);
        int result = 0;
        for (int b = 5; b >= 0; b--)
            if (flip_point - (result | (1 << b)) > 0.0) result |= 1 << b;
        return result;
    endfunction

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Step one cycle and return 1 if dc_code moved on that edge
    task automatic next_cycle(output bit moved);
        logic [9:0] previous_code;
        previous_code = dc_code;
        @(posedge clk);
        #1;
        moved = dc_code !== previous_code;
        // A step of more than one code moves the output by more than the limiting amplifier's
        // offset loop should follow, so its hold must be up on that cycle.
        if (done === 1'b1 && moved && la_hold !== 1'b1
            && (int'(dc_code) > int'(previous_code) + 1 || int'(previous_code) > int'(dc_code) + 1))
            fail($sformatf("la_hold low while dc_code stepped from %0d to %0d", previous_code, dc_code));
    endtask

    // Assert reset between edges and check that it acts at once
    task automatic assert_reset(string case_name);
        @(posedge clk);
        #(PERIOD_NS * 0.3);
        rst_n = 1'b0;
        #1;
        if (code !== 6'd32 || done !== 1'b0 || dc_code !== 10'd0)
            fail($sformatf("%s: reset gives code %0d, done %b and dc_code %0d, not 32, 0 and 0",
                           case_name, code, done, dc_code));
        repeat (2) @(posedge clk);
    endtask

    // Release reset and run the search, with dc_code held at 0 until DONE
    task automatic search(string case_name);
        real flip_point;
        int low;
        int high;
        int cycles = 0;
        bit moved;

        // Take the flip point at code 32 and dc_code 0, as reset leaves them
        assert_reset(case_name);
        flip_point = 32.0 + (output_mean_mv() - comparator_offset_mv) / TRIM_STEP_MV;
        low = expected_code(flip_point - MARGIN_CODES);
        high = expected_code(flip_point + MARGIN_CODES);
        @(posedge clk);
        #(PERIOD_NS * 0.46);
        rst_n = 1'b1;
        while (done !== 1'b1 && cycles < CYCLE_LIMIT + 20) begin
            next_cycle(moved);
            cycles++;
            if (done !== 1'b1 && la_hold !== 1'b1) begin
                fail($sformatf("%s: la_hold %b at cycle %0d of the search", case_name, la_hold, cycles));
                break;
            end
            if (dc_code !== 10'd0 && done !== 1'b1) begin
                fail($sformatf("%s: dc_code %0d at cycle %0d of the search", case_name, dc_code, cycles));
                break;
            end
            if (cycles < FIRST_RESOLVE_CYCLE && code !== 6'd32) begin
                fail($sformatf("%s: code left 32 after cycle %0d, before the first bit is decided", case_name, cycles));
                break;
            end
        end
        while (done !== 1'b1 && cycles < CYCLE_LIMIT + 20) begin
            next_cycle(moved);
            cycles++;
        end

        if (done !== 1'b1) begin
            fail($sformatf("%s: no DONE within %0d cycles", case_name, cycles));
            return;
        end
        if (cycles != SEQUENCE_CYCLES)
            fail($sformatf("%s: DONE after %0d cycles, not %0d", case_name, cycles, SEQUENCE_CYCLES));
        if (code < low || code > high)
            fail($sformatf("%s: flip point %0.3f codes gives code %0d, expected %0d to %0d",
                           case_name, flip_point, code, low, high));
        if (dc_code !== 10'd0)
            fail($sformatf("%s: dc_code %0d at DONE", case_name, dc_code));
    endtask

    // Mean output over a window, its largest and smallest cycle, and the code steps in it
    task automatic window(int cycles, output real mean_mv, output real lowest_mv, output real highest_mv,
                          output int steps);
        real sum = 0.0;
        bit moved;
        steps = 0;
        lowest_mv = 1.0e9;
        highest_mv = -1.0e9;
        repeat (cycles) begin
            next_cycle(moved);
            steps += moved;
            hold_cycles += la_hold === 1'b1;
            sum += output_mean_mv();
            if (output_mean_mv() < lowest_mv) lowest_mv = output_mean_mv();
            if (output_mean_mv() > highest_mv) highest_mv = output_mean_mv();
        end
        mean_mv = sum / cycles;
        // After its acquisition a window should end with the limiting amplifier's offset loop free.
        if (la_hold !== 1'b0) begin
            hold_at_window_end++;
            fail($sformatf("la_hold %b at the end of a window of %0d cycles", la_hold, cycles));
        end
    endtask

    // Wait for the slow gear, so that a step starts from it
    task automatic await_slow_gear(string case_name);
        int waited = 0;
        bit moved;
        while (dut.track.run >= dut.track.FAST_ENTRY && waited < SLOW_GEAR_WAIT) begin
            next_cycle(moved);
            waited++;
        end
        if (waited == SLOW_GEAR_WAIT)
            fail($sformatf("%s: still in the fast gear after %0d cycles", case_name, waited));
    endtask

    // Change the light and judge acquisition, centring and code steps
    task automatic judge_light(real dark_mv, bit counted, string case_name);
        int acquired = 0;
        int steps;
        real mean_mv;
        real lowest_mv;
        real highest_mv;
        bit moved;

        await_slow_gear(case_name);
        for (int cycle = 1; cycle <= ACQUISITION_CYCLES; cycle++) begin
            next_cycle(moved);
            if (acquired == 0 && magnitude(output_mean_mv() - dark_mv) <= CENTRING_MV) acquired = cycle;
        end
        window(WINDOW_CYCLES, mean_mv, lowest_mv, highest_mv, steps);

        if (acquired == 0)
            fail($sformatf("%s: output %0.2f mV from the dark level after %0d cycles",
                           case_name, output_mean_mv() - dark_mv, ACQUISITION_CYCLES));
        if (magnitude(mean_mv - dark_mv) > CENTRING_MV)
            fail($sformatf("%s: mean output %0.3f mV from the dark level over %0d cycles",
                           case_name, mean_mv - dark_mv, WINDOW_CYCLES));
        if (acquired > worst_acquisition) worst_acquisition = acquired;
        if (magnitude(mean_mv - dark_mv) > worst_centring_mv) worst_centring_mv = magnitude(mean_mv - dark_mv);
        if (counted) begin
            code_steps += steps;
            judged_cycles += WINDOW_CYCLES;
            judged_windows++;
        end
        $display("  %s: acquired in %0d cycles, centred %0.3f mV (%0.2f to %0.2f mV), dc_code %0d, %0d code steps",
                 case_name, acquired, mean_mv - dark_mv, lowest_mv - dark_mv, highest_mv - dark_mv, dc_code, steps);
    endtask

    // Search dark, let the loop settle and return the dark level it holds
    task automatic start_dark(real offset_mv, string case_name, output real dark_mv);
        int steps;
        real trimmed_mv;
        real lowest_mv;
        real highest_mv;
        bit moved;

        untrimmed_mv = offset_mv;
        comparator_offset_mv = draw_comparator_offset();
        light_ua = 0.0;
        pattern_on = 1'b0;
        search(case_name);
        trimmed_mv = level_mv(0.0);
        repeat (SETTLE_CYCLES) next_cycle(moved);
        window(WINDOW_CYCLES, dark_mv, lowest_mv, highest_mv, steps);
        $display("  %s: untrimmed %0.2f mV, comparator %0.3f mV, code %0d, trimmed %0.3f mV, dark level %0.3f mV at dc_code %0d",
                 case_name, untrimmed_mv, comparator_offset_mv, code, trimmed_mv, dark_mv, dc_code);
    endtask

    // Light steps of 10, 50 and 100 uA up and down
    task automatic light_steps();
        real levels[9] = '{0.0, 10.0, 0.0, 50.0, 100.0, 50.0, 0.0, 100.0, 0.0};
        int earlier_failures = failures;
        real dark_mv;

        start_dark(draw_uniform(-20.0, 20.0), $sformatf("light steps, tau %0.1f ns", tau_ns), dark_mv);
        for (int i = 1; i < 9; i++) begin
            light_ua = levels[i];
            judge_light(dark_mv, 1'b1, $sformatf("light %0.0f to %0.0f uA, tau %0.1f ns", levels[i - 1], levels[i], tau_ns));
        end
        $display("light steps at tau %0.1f ns: %0d failures", tau_ns, failures - earlier_failures);
    endtask

    // PRBS-7 on top of the steady light of its mean, or straight from the dark
    task automatic pattern_case(real low_ua, real high_ua, bit from_dark = 1'b0);
        string case_name;
        int earlier_failures = failures;
        real dark_mv;

        if (from_dark) case_name = $sformatf("PRBS-7 %0.0f to %0.0f uA from the dark, tau %0.1f ns", low_ua, high_ua, tau_ns);
        else           case_name = $sformatf("PRBS-7 %0.0f to %0.0f uA, tau %0.1f ns", low_ua, high_ua, tau_ns);
        start_dark(draw_uniform(-20.0, 20.0), case_name, dark_mv);
        pattern_low_ua = low_ua;
        pattern_swing_ua = high_ua - low_ua;
        if (!from_dark) begin
            light_ua = low_ua + pattern_swing_ua * PATTERN_ONES / PATTERN_BITS;
            judge_light(dark_mv, 1'b0, $sformatf("%s, steady mean", case_name));
        end

        phase = $unsigned($random(seed)) % (2 * PATTERN_BITS);
        pattern_on = 1'b1;
        // Icarus gives an empty string for a conditional of two strings, so branch here.
        if (from_dark) judge_light(dark_mv, 1'b1, case_name);
        else           judge_light(dark_mv, 1'b1, $sformatf("%s, pattern", case_name));
        pattern_on = 1'b0;
        $display("%s: %0d failures", case_name, failures - earlier_failures);
    endtask

    // Dark with a negative residual: the search ends at code 0 below the threshold
    task automatic floor_case();
        string case_name = $sformatf("floor, tau %0.1f ns", tau_ns);
        int earlier_failures = failures;
        int highest = 0;
        real dark_mv;
        bit moved;

        comparator_offset_mv = draw_comparator_offset();
        untrimmed_mv = comparator_offset_mv - 32.0 * TRIM_STEP_MV - 1.5;
        light_ua = 0.0;
        pattern_on = 1'b0;
        search(case_name);
        repeat (SETTLE_CYCLES + WINDOW_CYCLES) begin
            next_cycle(moved);
            if (dc_code !== 10'd0) begin
                fail($sformatf("%s: dc_code %0d in the dark", case_name, dc_code));
                break;
            end
        end
        dark_mv = output_mean_mv();
        $display("  %s: code %0d, residual %0.3f mV against the threshold, dc_code held at 0",
                 case_name, code, dark_mv - comparator_offset_mv);

        light_ua = 50.0;
        judge_light(dark_mv, 1'b0, $sformatf("%s, light 0 to 50 uA", case_name));
        light_ua = 0.0;
        repeat (ACQUISITION_CYCLES) begin
            next_cycle(moved);
            if (dc_code > highest) highest = dc_code;
        end
        repeat (WINDOW_CYCLES) begin
            next_cycle(moved);
            if (dc_code > highest) highest = dc_code;
            if (dc_code !== 10'd0) begin
                fail($sformatf("%s: dc_code %0d after the light went off", case_name, dc_code));
                break;
            end
        end
        if (highest > 500)
            fail($sformatf("%s: dc_code reached %0d after the light went off", case_name, highest));
        $display("%s: %0d failures", case_name, failures - earlier_failures);
    endtask

    // Light beyond the range: dc_code rests at the ceiling
    task automatic ceiling_case();
        string case_name = $sformatf("ceiling, tau %0.1f ns", tau_ns);
        int earlier_failures = failures;
        int reached = 0;
        real dark_mv;
        bit moved;

        start_dark(draw_uniform(-20.0, 20.0), case_name, dark_mv);
        light_ua = 140.0;
        await_slow_gear(case_name);
        for (int cycle = 1; cycle <= ACQUISITION_CYCLES; cycle++) begin
            next_cycle(moved);
            if (reached == 0 && dc_code === 10'(CODE_MAX)) reached = cycle;
        end
        if (reached == 0)
            fail($sformatf("%s: dc_code %0d, not %0d, after %0d cycles at 140 uA", case_name, dc_code, CODE_MAX, ACQUISITION_CYCLES));
        repeat (WINDOW_CYCLES) begin
            next_cycle(moved);
            if (dc_code !== 10'(CODE_MAX)) begin
                fail($sformatf("%s: dc_code %0d at 140 uA, not %0d", case_name, dc_code, CODE_MAX));
                break;
            end
        end
        $display("  %s: dc_code %0d from cycle %0d at 140 uA", case_name, dc_code, reached);

        light_ua = 0.0;
        judge_light(dark_mv, 1'b0, $sformatf("%s, light 140 to 0 uA", case_name));
        $display("%s: %0d failures", case_name, failures - earlier_failures);
    endtask

    // Reset while tracking light, then search and track again
    task automatic reset_while_tracking();
        string case_name = $sformatf("reset while tracking, tau %0.1f ns", tau_ns);
        int earlier_failures = failures;
        int acquired = 0;
        real dark_mv;
        bit moved;

        start_dark(draw_uniform(-20.0, 20.0), case_name, dark_mv);
        light_ua = 50.0;
        judge_light(dark_mv, 1'b0, $sformatf("%s, light 0 to 50 uA", case_name));
        if (dc_code < 10'd300)
            fail($sformatf("%s: dc_code %0d before the reset, not tracking", case_name, dc_code));

        // The search now runs under light, so the loop centres on the threshold after it.
        search($sformatf("%s, search under light", case_name));
        for (int cycle = 1; cycle <= ACQUISITION_CYCLES; cycle++) begin
            next_cycle(moved);
            if (acquired == 0 && magnitude(output_mean_mv() - comparator_offset_mv) <= CENTRING_MV) acquired = cycle;
        end
        if (acquired == 0)
            fail($sformatf("%s: output %0.2f mV from the threshold %0d cycles after DONE",
                           case_name, output_mean_mv() - comparator_offset_mv, ACQUISITION_CYCLES));
        $display("  %s: code %0d after the search, acquired in %0d cycles at dc_code %0d",
                 case_name, code, acquired, dc_code);
        light_ua = 0.0;
        $display("%s: %0d failures", case_name, failures - earlier_failures);
    endtask

    initial begin
        real taus[3];
        taus = '{15.0, 17.5, 20.0};
        $display("logic bench: frontend_logic against the analog path model under light, seed %0d", SEED);
        #5 rst_n = 1'b0;
        repeat (3) @(posedge clk);

        foreach (taus[i]) begin
            tau_ns = taus[i];
            light_steps();
            pattern_case(0.0, 20.0);
            pattern_case(80.0, 100.0);
            pattern_case(0.0, 100.0);
            pattern_case(80.0, 100.0, 1'b1);
            pattern_case(0.0, 100.0, 1'b1);
            floor_case();
            ceiling_case();
            reset_while_tracking();
        end

        $display("logic bench: worst acquisition %0.0f cycles, worst centring %0.3f mV",
                 worst_acquisition, worst_centring_mv);
        $display("logic bench: %0d code steps over %0d judged windows of %0d cycles (%0d cycles)",
                 code_steps, judged_windows, WINDOW_CYCLES, judged_cycles);
        $display("logic bench: la_hold high on %0d judged cycles, and at the end of %0d windows",
                 hold_cycles, hold_at_window_end);
        $display("tracking_code_steps = %0d", code_steps);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
