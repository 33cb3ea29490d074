`timescale 1ns/1ps

// Counts windows in half CLK8 periods against the target T = 16N and runs the
// band search. A measurement waits 4 settling cycles and counts one 64-cycle
// window, and in track mode windows follow back to back. The search counts
// half-length windows and doubles their counts, since it only has to tell bands
// 2 to 10% apart. It sets one band bit per window from the top and keeps it
// while the count is below T, so it ends on the highest band b below the target.
// It then keeps whichever of b and b+1 is nearer, and counts one more window
// only when b is band 0, the one band the search never counts. In lock the band
// can also be stepped by one.
module window_comparator #(
    parameter int WIDTH  = 12,
    parameter int SETTLE = 4,
    parameter int WINDOW = 64
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [WIDTH-1:0]   ticks,
    input  logic [4:0]         n,
    input  logic               abort,
    input  logic               search_start,
    input  logic               measure_start,
    input  logic               track,
    input  logic               band_load,
    input  logic [3:0]         band_value,
    input  logic               step_up,
    input  logic               step_down,
    output logic [3:0]         band,
    output logic               window_done,
    output logic [WIDTH-1:0]   count,
    output logic signed [WIDTH:0] error,
    output logic               search_done,
    output logic [WIDTH-1:0]   search_count,
    output logic               search_extended
);

    localparam int SEARCH_WINDOW = WINDOW / 2;

    logic [WIDTH-1:0] target;
    assign target = WIDTH'(n) << 4;

    // Window engine
    typedef enum logic [1:0] {W_IDLE, W_SETTLE, W_COUNT} window_state_t;
    window_state_t    window_state;
    logic [6:0]       timer;
    logic [WIDTH-1:0] start_ticks;
    logic [WIDTH-1:0] window_count;
    logic             window_end;
    logic             launch;

    assign window_count = ticks - start_ticks;
    assign window_end   = (window_state == W_COUNT) && (timer == 0);

    // Search state
    typedef enum logic [1:0] {S_IDLE, S_BITS, S_CHOICE} search_state_t;
    search_state_t    search_state;
    logic [1:0]       bit_index;
    logic [WIDTH-1:0] low_count;
    logic [WIDTH-1:0] high_count;
    logic [3:0]       trial_band;
    logic [3:0]       kept_band;
    logic             searching;
    logic [WIDTH-1:0] search_reading;
    logic             below;
    logic [WIDTH:0]   low_distance;
    logic [WIDTH:0]   high_distance;

    // Search counts scaled to a full window
    assign searching      = search_state != S_IDLE;
    assign search_reading = window_count << 1;
    assign below          = search_reading < target;

    // Trial outcome folded into the band
    always_comb begin
        trial_band = band;
        if (!below)
            trial_band[bit_index] = 1'b0;
        kept_band = trial_band;
        if (bit_index != 0)
            trial_band[bit_index - 1] = 1'b1;
    end

    assign launch = (search_state == S_IDLE && (search_start || measure_start))
                 || (search_state == S_BITS && window_end && (bit_index != 0 || kept_band == 4'd0));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            window_state <= W_IDLE;
            timer        <= '0;
            start_ticks  <= '0;
            count        <= '0;
            window_done  <= 1'b0;
        end else begin
            window_done <= 1'b0;

            if (abort) begin
                window_state <= W_IDLE;
            end else if (launch) begin
                window_state <= W_SETTLE;
                timer        <= 7'(SETTLE - 1);
            end else if (track && window_state == W_IDLE) begin
                window_state <= W_COUNT;
                timer        <= 7'(WINDOW - 1);
                start_ticks  <= ticks;
            end else begin
                case (window_state)
                    W_SETTLE:
                        if (timer == 0) begin
                            window_state <= W_COUNT;
                            timer        <= searching ? 7'(SEARCH_WINDOW - 1) : 7'(WINDOW - 1);
                            start_ticks  <= ticks;
                        end else
                            timer <= timer - 1'b1;
                    W_COUNT:
                        if (timer == 0) begin
                            count       <= window_count;
                            window_done <= 1'b1;
                            if (track) begin
                                timer       <= 7'(WINDOW - 1);
                                start_ticks <= ticks;
                            end else
                                window_state <= W_IDLE;
                        end else
                            timer <= timer - 1'b1;
                    default: ;
                endcase
            end
        end

    assign error = $signed({1'b0, count}) - $signed({1'b0, target});

    // Band search, distances from the target in either direction
    assign low_distance  = (low_count < target)  ? {1'b0, target - low_count}
                                                 : {1'b0, low_count - target};
    assign high_distance = (high_count < target) ? {1'b0, target - high_count}
                                                 : {1'b0, high_count - target};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            search_state    <= S_IDLE;
            band            <= 4'd8;
            bit_index       <= 2'd3;
            low_count       <= '0;
            high_count      <= '0;
            search_done     <= 1'b0;
            search_count    <= '0;
            search_extended <= 1'b0;
        end else begin
            search_done <= 1'b0;

            if (abort) begin
                search_state <= S_IDLE;
            end else if (band_load) begin
                band            <= band_value;
                search_extended <= 1'b0;
            end else begin
                case (search_state)
                    S_IDLE:
                        if (search_start) begin
                            search_state    <= S_BITS;
                            band            <= 4'd8;
                            bit_index       <= 2'd3;
                            search_extended <= 1'b0;
                        end else if (step_up && band != 4'd15)
                            band <= band + 1'b1;
                        else if (step_down && band != 4'd0)
                            band <= band - 1'b1;

                    S_BITS:
                        if (window_end) begin
                            if (below)
                                low_count <= search_reading;
                            else
                                high_count <= search_reading;

                            if (bit_index != 0) begin
                                band      <= trial_band;
                                bit_index <= bit_index - 1'b1;
                            end else if (kept_band == 4'd15) begin
                                // top band, nothing above it
                                band         <= 4'd15;
                                search_count <= search_reading;
                                search_state <= S_IDLE;
                                search_done  <= 1'b1;
                            end else if (kept_band == 4'd0) begin
                                // band 0 was never counted
                                band            <= 4'd0;
                                search_extended <= 1'b1;
                                search_state    <= S_CHOICE;
                            end else begin
                                band         <= kept_band;
                                search_state <= S_CHOICE;
                            end
                        end

                    S_CHOICE:
                        // Both neighbours are counted here
                        if (window_state == W_IDLE) begin
                            if (high_distance <= low_distance) begin
                                band         <= band + 1'b1;
                                search_count <= high_count;
                            end else
                                search_count <= low_count;
                            search_state <= S_IDLE;
                            search_done  <= 1'b1;
                        end else if (window_end) begin
                            low_count <= search_reading;
                        end

                    default: search_state <= S_IDLE;
                endcase
            end
        end

endmodule
