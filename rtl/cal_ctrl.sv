// Start-up calibration of the prefilter cutoff. After reset the replica
// oscillator is enabled and, once it has run for 16 cycles, a successive-
// approximation search sets one code bit per 32-cycle window of clk from the MSB.
// A trial bit is kept while the count at the trial code lies below the midpoint
// between the counts expected there and one code lower, so the search rounds to
// the code nearest TARGET. The osc edges are counted on both osc edges in the
// osc domain, and the code, cal_done and cal_error hold from cycle 232 after
// reset release.

`timescale 1ns / 1ps

module cal_ctrl #(
    parameter int TARGET = 276   // edges per window at the best code
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       osc,
    output logic [5:0] code,
    output logic       osc_en,
    output logic       cal_done,
    output logic       cal_error
);

    localparam int COUNT_BITS = 9;
    localparam int SUM_BITS = COUNT_BITS + 1;
    localparam logic [SUM_BITS:0] TARGET_WIDE = (SUM_BITS + 1)'(TARGET);
    localparam logic [5:0] REST_CODE = 6'd32;

    // Schedule in clk cycles after reset release. The two cycles of the reset
    // synchronizer count towards the start-up wait.
    localparam int SYNC_CYCLES = 2;
    localparam int WAIT_CYCLES = 16;
    localparam int SETTLE_CYCLES = 2;
    localparam int WINDOW_CYCLES = 32;
    localparam int STEP_CYCLES = 36;
    localparam int WINDOW_OPEN = SETTLE_CYCLES;
    localparam int WINDOW_CLOSE = SETTLE_CYCLES + WINDOW_CYCLES;
    localparam int CAPTURE = WINDOW_CLOSE + 1;

    typedef enum logic [1:0] {WAIT, SEARCH, DONE} state_t;

    // Reset synchronizer
    logic [1:0] reset_sync;
    logic rst_sync_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign rst_sync_n = reset_sync[1];

    // Sequencer
    state_t state, state_next;
    logic [5:0] phase, phase_next;
    logic [2:0] step;
    logic window, clear;

    always_comb begin
        state_next = state;
        phase_next = phase + 6'd1;
        case (state)
            WAIT:
                if (phase == 6'(WAIT_CYCLES - 1)) begin
                    state_next = SEARCH;
                    phase_next = 6'd0;
                end
            SEARCH:
                if (phase == 6'(STEP_CYCLES - 1)) begin
                    phase_next = 6'd0;
                    if (step == 3'd5)
                        state_next = DONE;
                end
            default:
                phase_next = phase;
        endcase
    end

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            state <= WAIT;
            phase <= 6'(SYNC_CYCLES);
            step <= 3'd0;
            window <= 1'b0;
            clear <= 1'b1;
        end else begin
            state <= state_next;
            phase <= phase_next;
            if (state == SEARCH && phase == 6'(STEP_CYCLES - 1))
                step <= step + 3'd1;
            window <= state_next == SEARCH && phase_next >= 6'(WINDOW_OPEN)
                      && phase_next < 6'(WINDOW_CLOSE);
            clear <= state_next != SEARCH || phase_next < 6'(WINDOW_OPEN);
        end

    // Edge counters in the osc domain
    logic rise_sync, rise_window;
    logic fall_sync, fall_window;
    logic [COUNT_BITS-1:0] rise_count, rise_gray;
    logic [COUNT_BITS-1:0] fall_count, fall_gray;

    function automatic logic [COUNT_BITS-1:0] increment(input logic [COUNT_BITS-1:0] value);
        return &value ? value : value + 1'b1;
    endfunction

    function automatic logic [COUNT_BITS-1:0] to_gray(input logic [COUNT_BITS-1:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [COUNT_BITS-1:0] from_gray(input logic [COUNT_BITS-1:0] gray);
        logic [COUNT_BITS-1:0] value;
        value[COUNT_BITS-1] = gray[COUNT_BITS-1];
        for (int i = COUNT_BITS - 2; i >= 0; i--)
            value[i] = value[i+1] ^ gray[i];
        return value;
    endfunction

    // The counters' clear is asserted at once and released through two flops
    // on their own osc edge, so that no counter leaves reset next to an osc edge.
    // The window synchronizers take clear directly, since their first flop may
    // resolve either way.
    logic [1:0] rise_clear_sync, fall_clear_sync;
    logic rise_clear, fall_clear;

    always_ff @(posedge osc or posedge clear)
        if (clear)
            rise_clear_sync <= 2'b11;
        else
            rise_clear_sync <= {rise_clear_sync[0], 1'b0};

    always_ff @(negedge osc or posedge clear)
        if (clear)
            fall_clear_sync <= 2'b11;
        else
            fall_clear_sync <= {fall_clear_sync[0], 1'b0};

    assign rise_clear = rise_clear_sync[1];
    assign fall_clear = fall_clear_sync[1];

    always_ff @(posedge osc or posedge clear)
        if (clear) begin
            rise_sync <= 1'b0;
            rise_window <= 1'b0;
        end else begin
            rise_sync <= window;
            rise_window <= rise_sync;
        end

    always_ff @(posedge osc or posedge rise_clear)
        if (rise_clear) begin
            rise_count <= '0;
            rise_gray <= '0;
        end else if (rise_window) begin
            rise_count <= increment(rise_count);
            rise_gray <= to_gray(increment(rise_count));
        end

    always_ff @(negedge osc or posedge clear)
        if (clear) begin
            fall_sync <= 1'b0;
            fall_window <= 1'b0;
        end else begin
            fall_sync <= window;
            fall_window <= fall_sync;
        end

    always_ff @(negedge osc or posedge fall_clear)
        if (fall_clear) begin
            fall_count <= '0;
            fall_gray <= '0;
        end else if (fall_window) begin
            fall_count <= increment(fall_count);
            fall_gray <= to_gray(increment(fall_count));
        end

    // Count transfer
    // The Gray counts are sampled one clk cycle after the window closes, when a
    // live oscillator has stopped counting, and the decision register gives the
    // sample a full cycle to resolve. Gray coding limits a late edge to one count.
    logic [COUNT_BITS-1:0] rise_sample, fall_sample;
    logic [SUM_BITS-1:0] edges;
    logic keep, too_few;

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            rise_sample <= '0;
            fall_sample <= '0;
        end else if (state == SEARCH && phase_next == 6'(CAPTURE)) begin
            rise_sample <= rise_gray;
            fall_sample <= fall_gray;
        end

    assign edges = SUM_BITS'(from_gray(rise_sample)) + SUM_BITS'(from_gray(fall_sample));

    // Keep decision
    // I_o follows 42 + code, so the count expected one code below the trial code c
    // is edges*(41 + c)/(42 + c), and the best code is at least c when TARGET lies
    // above the midpoint: (edges - TARGET)*(83 + 2c) < TARGET. The whole count is
    // compared unrounded, because its mean over window phases is the true rate.
    // An excess of 16 edges or more always drops the bit, because 16*83 is above
    // any TARGET that the two 9-bit counters can reach, so a 4-bit multiply will do.
    logic [SUM_BITS:0] excess;
    logic [11:0] excess_scaled;

    assign excess = {1'b0, edges} - TARGET_WIDE;
    assign excess_scaled = 12'(excess[3:0]) * 12'(8'd83 + {code, 1'b0});
    assign keep = excess[SUM_BITS] || excess == '0
                  || (excess < 16 && excess_scaled < 12'(TARGET));
    assign too_few = {edges, 1'b0} < TARGET_WIDE;

    // Search and result
    logic low_seen;
    logic [5:0] trial, code_next;

    assign trial = 6'b100000 >> step;
    assign code_next = (keep ? code : code & ~trial) | (trial >> 1);

    // Take osc_en out of reset on rst_n itself so that the replica runs through
    // the whole wait. A release close to a clk edge only delays it by a cycle.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            osc_en <= 1'b0;
        else
            osc_en <= state_next != DONE;

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            code <= REST_CODE;
            cal_done <= 1'b0;
            cal_error <= 1'b0;
            low_seen <= 1'b0;
        end else begin
            if (state == SEARCH && phase == 6'(STEP_CYCLES - 1)) begin
                code <= code_next;
                low_seen <= low_seen | too_few;
                if (state_next == DONE) begin
                    cal_done <= 1'b1;
                    cal_error <= low_seen | too_few
                                 | code_next == 6'd0 | code_next == 6'd63;
                end
            end
        end

endmodule
