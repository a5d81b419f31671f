// Offset trim search
`timescale 1ns / 1ps

module trim_sar #(
    parameter int SETTLE_CYCLES = 4,
    parameter int WAIT_CYCLES = 5,
    parameter int VOTES = 7
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       done
);

    localparam int BIT_CYCLES = WAIT_CYCLES + VOTES;
    localparam int MAJORITY = VOTES / 2 + 1;

    typedef enum logic [1:0] {SETTLE, SEARCH, FINISHED} phase_t;

    logic [1:0] release_sync;
    logic       running;
    phase_t     phase;
    logic [3:0] cycle;
    logic [5:0] trial;
    logic [5:0] previous;
    logic [2:0] ones;
    logic       keep;

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    assign running = release_sync[1];

    // Majority over the stored votes and the one read now
    assign keep = (4'(ones) + 4'(cmp)) >= 4'(MAJORITY);

    // Search
    // A window of BIT_CYCLES cycles a bit. Its first edge resolves the previous bit and
    // sets the trial bit; the votes are read in its last VOTES - 1 cycles and on the
    // first edge of the next window, so every decision used was taken WAIT_CYCLES
    // cycles or more after the trial bit changed.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase    <= SETTLE;
            cycle    <= '0;
            trial    <= 6'b100000;
            previous <= '0;
            ones     <= '0;
            code     <= 6'd32;
            done     <= 1'b0;
        end else if (running) begin
            case (phase)
                SETTLE: begin
                    if (cycle == 4'(SETTLE_CYCLES - 1)) begin
                        phase <= SEARCH;
                        cycle <= '0;
                    end else begin
                        cycle <= cycle + 4'd1;
                    end
                end

                SEARCH: begin
                    if (cycle == '0) begin
                        code     <= (code & ~previous) | (keep ? previous : 6'b0) | trial;
                        ones     <= '0;
                        previous <= trial;
                        trial    <= trial >> 1;
                        if (trial == '0) begin
                            phase <= FINISHED;
                            done  <= 1'b1;
                        end
                    end else if (cycle > 4'(WAIT_CYCLES)) begin
                        ones <= ones + 3'(cmp);
                    end

                    if (cycle == 4'(BIT_CYCLES - 1)) cycle <= '0;
                    else                             cycle <= cycle + 4'd1;
                end

                default: ;
            endcase
        end
    end

endmodule
