// DC tracking loop
`timescale 1ns / 1ps

module dc_track #(
    parameter int SLOW_LIMIT = 64,
    parameter int HOLD_CYCLES = 64,
    parameter int FAST_ENTRY = 16,
    parameter int FAST_DWELL = 16,
    parameter int FAST_PACE = 4,
    parameter int FAST_DOUBLINGS = 4,
    parameter int TAKE_BACK = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       cmp,
    output logic [9:0] dc_code,
    output logic       acquiring
);

    localparam int RUN_LIMIT = FAST_ENTRY + FAST_DWELL * FAST_DOUBLINGS;
    localparam int RUN_BITS = $clog2(RUN_LIMIT + 1);
    localparam int CODE_MAX = 1023;

    logic [RUN_BITS-1:0] run;
    logic [RUN_BITS-1:0] run_next;
    logic        previous;
    logic signed [7:0] total;
    logic [6:0]  hold;
    logic        last_up;
    logic        stepped;
    logic        fast;
    logic [2:0]  doublings;
    logic [4:0]  fast_step;
    logic [4:0]  last_step;
    logic        taking_back;
    logic        pacing;
    logic [6:0]  step;
    logic [10:0] raised;
    logic [10:0] lowered;
    logic [9:0]  next_code;
    logic signed [7:0] total_next;
    logic        slow_step;

    // Count agreeing decisions, saturating once the step is at its largest
    always_comb begin
        if (run == '0 || cmp != previous)    run_next = RUN_BITS'(1);
        else if (run == RUN_BITS'(RUN_LIMIT)) run_next = run;
        else                                  run_next = run + RUN_BITS'(1);
    end

    assign fast = run_next >= RUN_BITS'(FAST_ENTRY);

    // Fast step doubles after every FAST_DWELL agreeing cycles
    always_comb begin
        doublings = fast ? 3'((run_next - RUN_BITS'(FAST_ENTRY)) / RUN_BITS'(FAST_DWELL)) : 3'd0;
        if (doublings > 3'(FAST_DOUBLINGS)) doublings = 3'(FAST_DOUBLINGS);
        fast_step = 5'd1 << doublings;
    end

    // Take back the overshoot when the fast gear ends
    // The loop's delay, one cycle of comparator latency and about 2.4 cycles of filter lag
    // after DONE, lets the fast gear run about three of its last steps past the threshold.
    assign taking_back = !fast && last_step > 5'd1;

    // Pace the single steps to the loop's delay, so that a residual of a few codes is crossed
    // without hunting.
    assign pacing = fast && fast_step == 5'd1 && RUN_BITS'(run_next - RUN_BITS'(FAST_ENTRY)) % RUN_BITS'(FAST_PACE) != '0;

    always_comb begin
        if (pacing)           step = 7'd0;
        else if (fast)        step = 7'(fast_step);
        else if (taking_back) step = 7'(TAKE_BACK) * 7'(last_step);
        else                  step = 7'd1;
    end

    // Clamp at the floor and the ceiling, never wrapping
    always_comb begin
        raised  = 11'(dc_code) + 11'(step);
        lowered = 11'(dc_code) - 11'(step);
        // An underflow wraps lowered above CODE_MAX, which reads as the floor.
        next_code = cmp ? (raised > 11'(CODE_MAX) ? 10'(CODE_MAX) : 10'(raised))
                        : (lowered > 11'(CODE_MAX) ? 10'd0 : 10'(lowered));
    end

    // Slow gear accumulator
    always_comb begin
        total_next = total + (cmp ? 8'sd1 : -8'sd1);
        slow_step = hold == '0 && (total_next == 8'(SLOW_LIMIT) || total_next == -8'(SLOW_LIMIT));
    end

    // Track after DONE, hold everything cleared before it
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run      <= '0;
            previous <= 1'b0;
            total    <= '0;
            hold     <= '0;
            last_up  <= 1'b0;
            stepped  <= 1'b0;
            last_step <= '0;
            dc_code  <= '0;
            acquiring <= 1'b0;
        end else if (!enable) begin
            run      <= '0;
            previous <= 1'b0;
            total    <= '0;
            hold     <= '0;
            last_up  <= 1'b0;
            stepped  <= 1'b0;
            last_step <= '0;
            dc_code  <= '0;
            acquiring <= 1'b0;
        end else begin
            run      <= run_next;
            previous <= cmp;
            // Acquiring while the code moves by more than one; single steps near the centre and a
            // rest at the floor or the ceiling are not.
            acquiring <= step > 7'd1 && next_code != dc_code;
            // A step that ends at the floor or the ceiling overshoots nothing to take back.
            last_step <= fast && next_code != '0 && next_code != 10'(CODE_MAX) ? fast_step : 5'd0;

            if (fast || taking_back) begin
                dc_code <= next_code;
                total   <= '0;
                hold    <= '0;
                last_up <= cmp;
                stepped <= 1'b1;
            end else if (hold != '0) begin
                hold <= hold - 7'd1;
            end else if (slow_step) begin
                dc_code <= next_code;
                total   <= '0;
                last_up <= cmp;
                stepped <= 1'b1;
                // A step against the previous one starts the hold.
                if (stepped && cmp != last_up) hold <= 7'(HOLD_CYCLES);
            end else begin
                total <= total_next;
            end
        end
    end

endmodule
