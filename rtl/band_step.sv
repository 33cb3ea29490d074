`timescale 1ns/1ps

// Band step in lock. The window detector flags VCTRL near either edge of the
// control window, and a flag that stands for DWELL cycles of LOCK moves the band
// by one toward the middle: a high VCTRL steps to a faster band, a low one to a
// slower band. The PFD keeps running through the step and pulls the loop in, and
// the lock detector judges the pull-in as it judges any other cycle. A step back
// the other way needs both flags to have been low for a full dwell in lock
// first, so a band step wider than the window can never make it chatter. Every
// step also sets the sticky `stepped`, which only a register write clears.
module band_step #(
    parameter int DWELL  = 128,
    parameter int RELOCK = 512
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       enable,
    input  logic       locked,
    input  logic       settled,
    input  logic       stepped_clear,
    input  logic       window_high,
    input  logic       window_low,
    input  logic [3:0] band,
    output logic       step_up,
    output logic       step_down,
    output logic       relocking,
    output logic [3:0] steps,
    output logic       limit,
    output logic       stepped
);

    localparam int TIMER = $clog2(RELOCK + 1);

    logic [7:0]       dwell;
    logic [7:0]       quiet;
    logic             quiet_seen;
    logic             last_up;
    logic             any_step;
    logic [TIMER-1:0] relock_timer;

    // A flag only counts in lock, and only while it stays the same
    logic flagged;
    logic wants_up;
    logic wants_down;
    logic opposite;
    logic due;

    assign flagged    = window_high ^ window_low;
    assign opposite   = any_step && (window_high != last_up) && !quiet_seen;
    assign due        = enable && locked && !relocking && flagged && !opposite
                     && dwell == 8'(DWELL - 1);
    assign wants_up   = due && window_high;
    assign wants_down = due && window_low;

    assign step_up   = wants_up && band != 4'd15;
    assign step_down = wants_down && band != 4'd0;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            dwell        <= '0;
            quiet        <= '0;
            quiet_seen   <= 1'b0;
            last_up      <= 1'b0;
            any_step     <= 1'b0;
            relocking    <= 1'b0;
            relock_timer <= '0;
            steps        <= '0;
            limit        <= 1'b0;
        end else if (clear) begin
            dwell        <= '0;
            quiet        <= '0;
            quiet_seen   <= 1'b0;
            any_step     <= 1'b0;
            relocking    <= 1'b0;
            relock_timer <= '0;
            steps        <= '0;
            limit        <= 1'b0;
        end else begin
            // Dwell on one flag, restarted by a change or a loss of lock
            if (!enable || !locked || relocking || !flagged || due)
                dwell <= '0;
            else if (dwell != 8'(DWELL - 1))
                dwell <= dwell + 1'b1;

            // Both flags low for a dwell re-arms the opposite direction
            if (!enable || !locked || relocking || window_high || window_low)
                quiet <= '0;
            else if (quiet != 8'(DWELL - 1))
                quiet <= quiet + 1'b1;
            else
                quiet_seen <= 1'b1;

            if (step_up || step_down) begin
                last_up      <= step_up;
                any_step     <= 1'b1;
                quiet_seen  <= 1'b0;
                relocking    <= 1'b1;
                relock_timer <= TIMER'(RELOCK - 1);
                if (steps != 4'd15)
                    steps <= steps + 1'b1;
            end else if (relocking) begin
                // A full lock run after the step ends the relock
                if (settled || relock_timer == 0)
                    relocking <= 1'b0;
                else
                    relock_timer <= relock_timer - 1'b1;
            end

            if ((wants_up && band == 4'd15) || (wants_down && band == 4'd0))
                limit <= 1'b1;
        end

    // Sticky record of a step, kept when the loop leaves tracking
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            stepped <= 1'b0;
        else if (step_up || step_down)
            stepped <= 1'b1;
        else if (stepped_clear)
            stepped <= 1'b0;

endmodule
