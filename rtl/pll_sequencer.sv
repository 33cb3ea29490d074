`timescale 1ns/1ps

// Start-up and recalibration sequence on REF. After PRESET holds the filter at
// VMID, the comparator picks the band, and a burst away from the target and one
// twice as long toward it measure the gain across a span centred on VMID. Up to
// three dead-beat bursts sized from that gain, each with a check window, bring
// the count within tolerance, and hand-off then releases the divider and enables
// the PFD. Counts are in half CLK8 periods, tolerances in whole ones. The new
// TRIM is applied as soon as it is computed, while the PFD is still off, and
// hand-off waits until it has stood for TRIM_SETTLE cycles, so that the pump's
// DN servo has followed the new UP current before the loop closes.
module pll_sequencer #(
    parameter int WIDTH             = 12,
    parameter int PRESET_CYCLES     = 32,
    parameter int BURST             = 32,
    parameter int DEADBEAT_MAX      = 40,
    // One correction fewer after a search that needed its fifth window, so that
    // this path never outlasts three corrections after a four-window search
    parameter int CORRECTIONS       = 3,
    parameter int GAIN_MIN          = 8,
    parameter int UNLOCK_LIMIT      = 256,
    // The pump's servo needs about 0.4 us to follow a TRIM step of 17 to 63 at
    // ss_hot; 150 cycles are 0.4 us at the fastest reference, 6 GHz / 16 (at most 255)
    parameter int TRIM_SETTLE       = 150,
    parameter logic [4:0] DIV_RESET  = 5'd20,
    parameter logic [5:0] TRIM_RESET = 6'd17
) (
    input  logic               clk,
    input  logic               rst_n,

    // Configuration
    input  logic [4:0]         n_request,
    input  logic               force_band_enable,
    input  logic               force_trim_enable,
    input  logic [5:0]         force_trim,
    input  logic               recal_disable,
    input  logic [3:0]         lock_tolerance,
    input  logic [3:0]         recal_tolerance,
    input  logic               recal_request,
    input  logic               ref_stop_seen,
    input  logic               locked,
    input  logic               relocking,

    // Window comparator
    output logic               comparator_abort,
    output logic               search_start,
    output logic               measure_start,
    output logic               track,
    output logic               band_load,
    input  logic               window_done,
    input  logic [WIDTH-1:0]   count,
    input  logic signed [WIDTH:0] error,
    input  logic               search_done,
    input  logic [WIDTH-1:0]   search_count,
    input  logic               search_extended,

    // Pump trim
    output logic               trim_start,
    output logic [WIDTH-1:0]   gain,
    input  logic               trim_busy,
    input  logic [5:0]         trim_computed,

    // Loop controls
    output logic [4:0]         n,
    output logic [5:0]         trim,
    output logic               up2,
    output logic               dn2,
    output logic               pfd_en,
    output logic               preset,
    output logic               div_rst,
    output logic               cal_fail,
    output logic               count_ok,
    output logic [3:0]         state_code
);

    typedef enum logic [3:0] {
        S_PRESET   = 4'd0,
        S_SEARCH   = 4'd1,
        S_FIRST    = 4'd2,
        S_AWAY     = 4'd3,
        S_BASE     = 4'd4,
        S_TOWARD   = 4'd5,
        S_GAIN     = 4'd6,
        S_DEADBEAT = 4'd7,
        S_CHECK    = 4'd8,
        S_HANDOFF  = 4'd9,
        S_TRACK    = 4'd10,
        S_FAIL     = 4'd11
    } state_t;

    state_t state;
    assign state_code = state;

    localparam int SPAN = 2 * BURST;

    logic [WIDTH-1:0] target;
    assign target = WIDTH'(n) << 4;

    // Error magnitudes
    logic [WIDTH:0] error_size;
    assign error_size = error[WIDTH] ? (WIDTH+1)'(-error) : (WIDTH+1)'(error);

    logic within_lock;
    logic beyond_recal;
    // The lock tolerance allows one more half-count for the reading itself, so that
    // a pump step of nearly two half-counts at ff_cold still lands inside it
    assign within_lock  = error_size <= (WIDTH+1)'({lock_tolerance, 1'b1});
    assign beyond_recal = error_size >= (WIDTH+1)'({recal_tolerance, 1'b0});

    // Count at the chosen band, before any burst
    logic [WIDTH-1:0] first_count;
    assign first_count = (state == S_SEARCH) ? search_count : count;

    // Signed move across the two gain bursts, toward the target
    logic [WIDTH-1:0]      base_count;
    logic                  toward_up;
    logic                  burst_up;
    logic signed [WIDTH:0] moved;
    assign moved = toward_up ? $signed({1'b0, count}) - $signed({1'b0, base_count})
                             : $signed({1'b0, base_count}) - $signed({1'b0, count});

    logic weak_gain;
    assign weak_gain = moved < $signed((WIDTH+1)'(GAIN_MIN));

    // Dead-beat length, round(SPAN |E| / gain), found a cycle at a time
    localparam int BUDGET = WIDTH + 7;
    logic [BUDGET-1:0] budget;
    logic [BUDGET-1:0] spent;
    logic [BUDGET-1:0] spent_next;
    logic [5:0]        length;
    logic [1:0]        corrections;
    logic [1:0]        correction_limit;
    logic              pump_more;

    assign correction_limit = search_extended ? 2'(CORRECTIONS - 1) : 2'(CORRECTIONS);

    logic [WIDTH-1:0] budget_gain;
    assign budget_gain = (state == S_GAIN) ? moved[WIDTH-1:0] : gain;

    assign spent_next = spent + BUDGET'(gain);
    assign pump_more  = (spent_next <= budget) && (length != 6'(DEADBEAT_MAX));

    // Timers
    logic [8:0] timer;
    logic       trim_pending;
    logic [7:0] trim_settle;
    logic [5:0] trim_next;
    assign trim_next = force_trim_enable ? force_trim : trim_computed;
    logic       window_off_before;
    logic [8:0] unlocked_cycles;

    // Restart and recalibration
    logic restart;
    logic recal_auto;
    logic new_ratio;

    assign new_ratio  = n_request != n;
    // A band step holds both automatic recalibrations off while the loop pulls in
    assign recal_auto = state == S_TRACK && !recal_disable && !relocking
                     && ((window_done && beyond_recal && window_off_before)
                         || unlocked_cycles == 9'(UNLOCK_LIMIT));
    assign restart    = new_ratio || recal_request || recal_auto
                     || (ref_stop_seen && state != S_PRESET && state != S_FAIL);

    // Comparator commands
    assign comparator_abort = restart;
    assign search_start     = !restart && state == S_PRESET && timer == 0
                           && !ref_stop_seen && !force_band_enable;
    assign band_load        = !restart && state == S_PRESET && timer == 0
                           && !ref_stop_seen && force_band_enable;
    assign measure_start    = !restart && (band_load
                           || ((state == S_AWAY || state == S_TOWARD) && timer == 0)
                           || (state == S_DEADBEAT && !pump_more));
    assign track            = state == S_TRACK;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state             <= S_PRESET;
            n                 <= DIV_RESET;
            timer             <= 9'(PRESET_CYCLES - 1);
            base_count        <= '0;
            toward_up         <= 1'b0;
            burst_up          <= 1'b0;
            gain              <= '0;
            budget            <= '0;
            spent             <= '0;
            length            <= '0;
            corrections       <= '0;
            window_off_before <= 1'b0;
            unlocked_cycles   <= '0;
            trim              <= TRIM_RESET;
            trim_pending      <= 1'b0;
            trim_settle       <= '0;
            up2               <= 1'b0;
            dn2               <= 1'b0;
            pfd_en            <= 1'b0;
            preset            <= 1'b1;
            div_rst           <= 1'b1;
            cal_fail          <= 1'b0;
            count_ok          <= 1'b0;
            trim_start        <= 1'b0;
        end else if (restart) begin
            // New N and its target take effect together, at PRESET
            state      <= S_PRESET;
            n          <= n_request;
            timer      <= 9'(PRESET_CYCLES - 1);
            up2        <= 1'b0;
            dn2        <= 1'b0;
            pfd_en     <= 1'b0;
            preset     <= 1'b1;
            div_rst    <= 1'b1;
            cal_fail   <= 1'b0;
            count_ok   <= 1'b0;
            trim_start <= 1'b0;
            trim_pending <= 1'b0;
        end else begin
            trim_start <= 1'b0;

            // A computed TRIM that differs from the present one restarts the settling time
            if (trim_pending && !trim_busy) begin
                trim         <= trim_next;
                trim_pending <= 1'b0;
                if (trim_next != trim)
                    trim_settle <= 8'(TRIM_SETTLE);
            end else if (trim_settle != 0)
                trim_settle <= trim_settle - 1'b1;

            case (state)
                S_PRESET:
                    if (ref_stop_seen)
                        timer <= 9'(PRESET_CYCLES - 1);
                    else if (timer != 0)
                        timer <= timer - 1'b1;
                    else if (force_band_enable)
                        state <= S_FIRST;
                    else
                        state <= S_SEARCH;

                // Gain bursts run even when the count is already close
                S_SEARCH, S_FIRST:
                    if ((state == S_SEARCH && search_done) || (state == S_FIRST && window_done)) begin
                        toward_up <= first_count < target;
                        up2       <= first_count >= target;
                        dn2       <= first_count < target;
                        preset    <= 1'b0;
                        timer     <= 9'(BURST - 1);
                        state     <= S_AWAY;
                    end

                S_AWAY, S_TOWARD:
                    if (timer == 0) begin
                        up2   <= 1'b0;
                        dn2   <= 1'b0;
                        if (state == S_AWAY)
                            state <= S_BASE;
                        else
                            state <= S_GAIN;
                    end else
                        timer <= timer - 1'b1;

                S_BASE:
                    if (window_done) begin
                        base_count <= count;
                        up2        <= toward_up;
                        dn2        <= !toward_up;
                        timer      <= 9'(SPAN - 1);
                        state      <= S_TOWARD;
                    end

                S_GAIN, S_CHECK:
                    if (window_done) begin
                        if (state == S_GAIN)
                            gain <= moved[WIDTH] ? '0 : moved[WIDTH-1:0];

                        budget   <= BUDGET'(error_size) * BUDGET'(SPAN) + BUDGET'(budget_gain >> 1);
                        spent    <= '0;
                        length   <= '0;
                        burst_up <= error[WIDTH];

                        // Trim starts a cycle later, from the stored gain
                        if (state == S_GAIN && weak_gain)
                            state <= S_FAIL;
                        else begin
                            if (state == S_GAIN) begin
                                trim_start   <= 1'b1;
                                trim_pending <= 1'b1;
                            end

                            if (within_lock)
                                state <= S_HANDOFF;
                            else if (state == S_CHECK && corrections == correction_limit)
                                state <= S_FAIL;
                            else begin
                                corrections <= (state == S_GAIN) ? 2'd1 : corrections + 1'b1;
                                state       <= S_DEADBEAT;
                            end
                        end
                    end

                S_DEADBEAT:
                    if (pump_more) begin
                        up2    <= burst_up;
                        dn2    <= !burst_up;
                        spent  <= spent_next;
                        length <= length + 1'b1;
                    end else begin
                        up2   <= 1'b0;
                        dn2   <= 1'b0;
                        state <= S_CHECK;
                    end

                // Divider released and PFD enabled on the same REF edge, once the
                // new TRIM has stood for TRIM_SETTLE cycles. LOCK waits for the
                // first tracking window, since the check window read the loop open.
                S_HANDOFF:
                    if (!trim_busy && !trim_pending && trim_settle == 0) begin
                        div_rst           <= 1'b0;
                        pfd_en            <= 1'b1;
                        count_ok          <= 1'b0;
                        window_off_before <= 1'b0;
                        unlocked_cycles   <= '0;
                        state             <= S_TRACK;
                    end

                S_TRACK: begin
                    if (locked || relocking)
                        unlocked_cycles <= '0;
                    else if (unlocked_cycles != 9'(UNLOCK_LIMIT))
                        unlocked_cycles <= unlocked_cycles + 1'b1;

                    if (window_done) begin
                        window_off_before <= beyond_recal && !relocking;
                        count_ok          <= within_lock;
                    end
                end

                // Pumps stay disabled and the filter parked until software restarts
                S_FAIL: begin
                    up2      <= 1'b0;
                    dn2      <= 1'b0;
                    pfd_en   <= 1'b0;
                    preset   <= 1'b1;
                    div_rst  <= 1'b1;
                    cal_fail <= 1'b1;
                end

                default: state <= S_PRESET;
            endcase
        end

endmodule
