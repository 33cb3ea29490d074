`timescale 1ns/1ps

// Frequency readout and reference watchdog. On REF, back-to-back windows of
// 256 reference cycles count CLK8 against 32N and flag a count more than the
// range tolerance away. On CLK8, a watchdog looks for changes of a REF-domain
// toggle and raises REF_STOP when none comes for STOP_CYCLES. It drops REF_STOP
// only after several changes, so the REF domain sees the stop on its return.
module freq_monitor #(
    parameter int WIDTH       = 12,
    parameter int WINDOW      = 256,
    parameter int STOP_CYCLES = 32,
    parameter int RUN_CHANGES = 4
) (
    input  logic             ref_clk,
    input  logic             ref_rst_n,
    input  logic             clk8,
    input  logic             clk8_rst_n,
    input  logic [WIDTH-1:0] ticks,
    input  logic [4:0]       n,
    input  logic [7:0]       range_tolerance,
    input  logic             ref_stop_seen,
    output logic [WIDTH-1:0] freq_count,
    output logic             freq_valid,
    output logic             out_of_range,
    output logic             ref_stop
);

    // Readout window
    logic [8:0]       timer;
    logic [WIDTH-1:0] start_ticks;
    logic [WIDTH-1:0] window_count;
    logic [WIDTH-1:0] target;
    logic [4:0]       window_n;
    logic             valid_flop;
    logic             range_flop;
    logic [WIDTH:0]   distance;

    assign window_count = ticks - start_ticks;
    assign target       = WIDTH'(window_n) << 5;
    assign distance     = (window_count >= target) ? {1'b0, window_count - target}
                                                   : {1'b0, target - window_count};

    // The first window waits for the counter pipeline to fill
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            timer       <= 9'(WINDOW + 3);
            start_ticks <= '0;
            window_n    <= '0;
            freq_count  <= '0;
            valid_flop  <= 1'b0;
            range_flop  <= 1'b0;
        end else if (ref_stop_seen || n != window_n) begin
            timer       <= 9'(WINDOW + 3);
            window_n    <= n;
            valid_flop  <= 1'b0;
            range_flop  <= 1'b0;
        end else if (timer == 0) begin
            timer       <= 9'(WINDOW - 1);
            start_ticks <= ticks;
            freq_count  <= window_count;
            valid_flop  <= 1'b1;
            range_flop  <= distance > {5'd0, range_tolerance};
        end else begin
            if (timer == 9'(WINDOW))
                start_ticks <= ticks;
            timer <= timer - 1'b1;
        end

    assign freq_valid   = valid_flop & ~ref_stop;
    assign out_of_range = range_flop & freq_valid;

    // REF toggle for the watchdog, one change every two REF cycles
    logic [1:0] ref_divider;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n)
            ref_divider <= '0;
        else
            ref_divider <= ref_divider + 1'b1;

    // Watchdog on CLK8
    logic       toggle_clk8;
    logic       toggle_last;
    logic [5:0] quiet;
    logic [2:0] changes;

    sync_cell toggle_sync (
        .clk(clk8), .rst_n(clk8_rst_n), .d(ref_divider[1]), .q(toggle_clk8)
    );

    always_ff @(posedge clk8 or negedge clk8_rst_n)
        if (!clk8_rst_n) begin
            toggle_last <= 1'b0;
            quiet       <= '0;
            changes     <= '0;
            ref_stop    <= 1'b0;
        end else begin
            toggle_last <= toggle_clk8;

            if (toggle_clk8 != toggle_last) begin
                quiet <= '0;
                if (ref_stop) begin
                    if (changes == 3'(RUN_CHANGES - 1)) begin
                        ref_stop <= 1'b0;
                        changes  <= '0;
                    end else
                        changes <= changes + 1'b1;
                end
            end else if (quiet == 6'(STOP_CYCLES - 1)) begin
                ref_stop <= 1'b1;
                changes  <= '0;
            end else
                quiet <= quiet + 1'b1;
        end

endmodule
