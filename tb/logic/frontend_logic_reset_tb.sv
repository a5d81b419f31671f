// Front-end logic outputs after reset with unknown inputs
`timescale 1ns / 1ps

module frontend_logic_reset_tb;

    localparam real PERIOD_NS = 50.0;
    localparam int SAMPLED_CYCLES = 200;
    localparam int SCENARIOS = 4;
    localparam int OUTPUT_BITS = 18;

    logic       clk;
    logic       rst_n;
    logic       cmp;
    logic [5:0] code;
    logic       done;
    logic [9:0] dc_code;
    logic       la_hold;

    logic clock_running = 1'b0;
    logic varying_cmp = 1'b0;
    int   unknown_outputs = 0;
    int   samples = 0;
    int   seed = 11;

    frontend_logic dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .cmp    (cmp),
        .code   (code),
        .done   (done),
        .dc_code(dc_code),
        .la_hold(la_hold)
    );

    // Clean clock, started and stopped by the scenarios
    always begin
        #(PERIOD_NS / 2);
        if (clock_running) clk = ~clk;
    end

    // Count every output bit that is x or z
    task automatic sample();
        logic [OUTPUT_BITS-1:0] outputs;
        outputs = {done, code, dc_code, la_hold};
        samples++;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_outputs++;
    endtask

    // Drive x and z on the clock and cmp while reset is asserted
    // The clock passes through 0, 1, x and z, so every register sees edges out of and into x.
    task automatic unknown_inputs();
        clock_running = 1'b0;
        #(PERIOD_NS);
        repeat (4) begin
            clk = 1'bx; cmp = 1'bx; #10;
            clk = 1'b1;             #10;
            clk = 1'bz; cmp = 1'bz; #10;
            clk = 1'b0; cmp = 1'bx; #10;
            clk = 1'bx;             #10;
            clk = 1'b0;             #10;
        end
        clk = 1'bx;
        cmp = 1'bx;
        #(PERIOD_NS);
    endtask

    // Release reset with known inputs and sample the outputs
    // One sample 1 ns after release, then one at each of the next falling clock edges,
    // which lie half a period from the edges that move the outputs. The samples run
    // past DONE at cycle 79 into the tracking loop.
    task automatic release_and_sample(logic level, real phase_ns);
        clk = 1'b0;
        cmp = level;
        #10;
        clock_running = 1'b1;
        repeat (3) @(posedge clk);
        #(phase_ns);
        rst_n = 1'b1;
        #1;
        sample();
        repeat (SAMPLED_CYCLES) begin
            @(negedge clk);
            sample();
        end
    endtask

    // Drive known varying decisions after release
    always @(posedge clk) begin
        if (varying_cmp && rst_n === 1'b1) cmp <= 1'($random(seed));
    end

    initial begin
        $display("reset test: x and z on clk and cmp while rst_n is low, %0d scenarios of the front-end logic", SCENARIOS);

        // power-up with every input unknown, then reset
        clk = 1'bx;
        rst_n = 1'bx;
        cmp = 1'bx;
        #20 rst_n = 1'b0;
        unknown_inputs();
        release_and_sample(1'b0, 7.0);
        $display("reset test: power-up released with cmp at 0, %0d unknown so far", unknown_outputs);

        // reset while tracking, released with cmp at 1 so that dc_code rises after DONE
        #(PERIOD_NS * 0.4) rst_n = 1'b0;
        unknown_inputs();
        release_and_sample(1'b1, 18.0);
        $display("reset test: reset while tracking released with cmp at 1, %0d unknown so far", unknown_outputs);

        // reset in mid-search, with varying decisions before and after it
        #(PERIOD_NS * 0.4) rst_n = 1'b0;
        varying_cmp = 1'b1;
        repeat (2) @(posedge clk);
        #(PERIOD_NS * 0.2) rst_n = 1'b1;
        repeat (40) @(posedge clk);
        #(PERIOD_NS * 0.4) rst_n = 1'b0;
        unknown_inputs();
        release_and_sample(1'b0, 33.0);
        $display("reset test: reset in mid-search released with varying cmp, %0d unknown so far", unknown_outputs);

        // reset while tracking varying decisions
        #(PERIOD_NS * 0.4) rst_n = 1'b0;
        unknown_inputs();
        release_and_sample(1'b1, 41.0);
        varying_cmp = 1'b0;
        $display("reset test: reset while tracking varying cmp, %0d unknown so far", unknown_outputs);

        if (samples != SCENARIOS * (SAMPLED_CYCLES + 1)) begin
            $display("reset test: %0d samples taken of %0d planned", samples, SCENARIOS * (SAMPLED_CYCLES + 1));
            $fatal(1, "reset test incomplete");
        end
        $display("reset test: %0d samples of the %0d output bits", samples, OUTPUT_BITS);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
