`timescale 1ns/1ps

// Control logic of the PLL. REF runs the sequencer, comparator, trim, lock
// detector and readout, CLK8 runs the Gray counters and the REF watchdog, and
// PCLK runs the registers, so the bus never depends on REF. BIAS_EN follows
// reset release directly, which starts the ring and CLK8 even with REF absent.
// Only rst_n resets the configuration, and presetn just holds the bus idle.
// In lock, the VCTRL window flags step the band by one before VCTRL reaches a rail.
module pll_ctrl #(
    parameter logic [4:0]  DIV_RESET    = 5'd20,
    parameter logic [13:0] FORCE_RESET  = 14'd0,
    parameter logic [15:0] THRESH_RESET = 16'h0831
) (
    input  logic        ref_clk,
    input  logic        clk8,
    input  logic        pclk,
    input  logic        rst_n,
    input  logic        presetn,

    // APB3
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // Analog side
    input  logic        phok,
    input  logic        vctrl_high,
    input  logic        vctrl_low,
    output logic [3:0]  band,
    output logic [5:0]  trim,
    output logic [3:0]  p,
    output logic        up2,
    output logic        dn2,
    output logic        pfd_en,
    output logic        preset,
    output logic        div_rst,
    output logic        bias_en,

    // Status
    output logic        lock,
    output logic        lol,
    output logic        cal_fail,
    output logic        ref_stop
);

    // Resets
    logic enable;
    logic core_rst_n;
    logic pclk_rst_n;
    logic bus_rst_n;
    logic ref_rst_n;
    logic clk8_rst_n;

    assign core_rst_n = rst_n & enable;
    assign bias_en    = core_rst_n;

    reset_sync pclk_reset (.clk(pclk),    .rst_n(rst_n),           .rst_sync_n(pclk_rst_n));
    reset_sync bus_reset  (.clk(pclk),    .rst_n(rst_n & presetn), .rst_sync_n(bus_rst_n));
    reset_sync ref_reset  (.clk(ref_clk), .rst_n(core_rst_n),      .rst_sync_n(ref_rst_n));
    reset_sync clk8_reset (.clk(clk8),    .rst_n(core_rst_n),      .rst_sync_n(clk8_rst_n));

    // Registers on PCLK
    logic        recal_toggle;
    logic        lol_clear_toggle;
    logic        stepped_clear_toggle;
    logic [4:0]  n_pclk;
    logic [13:0] force_pclk;
    logic [15:0] thresholds_pclk;
    logic [7:0]  flags_pclk;
    logic [3:0]  steps_pclk;
    logic        stepped_pclk;
    logic [3:0]  state_pclk;
    logic [25:0] codes_pclk;
    logic [11:0] freq_pclk;

    pll_regs #(
        .DIV_RESET(DIV_RESET), .FORCE_RESET(FORCE_RESET), .THRESH_RESET(THRESH_RESET)
    ) regs (
        .pclk(pclk), .rst_n(pclk_rst_n), .bus_rst_n(bus_rst_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .enable(enable), .recal_toggle(recal_toggle), .lol_clear_toggle(lol_clear_toggle),
        .stepped_clear_toggle(stepped_clear_toggle),
        .n(n_pclk), .force_word(force_pclk), .thresholds(thresholds_pclk),
        .lock(flags_pclk[0]), .lol(flags_pclk[1]), .cal_fail(flags_pclk[2]),
        .ref_stop(flags_pclk[3]), .freq_valid(flags_pclk[4]), .out_of_range(flags_pclk[5]),
        .trim_clamped(flags_pclk[6]), .band_limit(flags_pclk[7]), .band_steps(steps_pclk),
        .stepped(stepped_pclk),
        .state_code(state_pclk),
        .band(codes_pclk[3:0]), .trim(codes_pclk[9:4]), .p(codes_pclk[13:10]),
        .gain(codes_pclk[25:14]), .freq_count(freq_pclk)
    );

    // PCLK to REF
    logic [4:0]  n_request;
    logic [13:0] force_word;
    logic [15:0] thresholds;
    logic [2:0]  toggles_ref;
    logic [2:0]  toggles_last;
    logic        recal_request;
    logic        lol_clear;
    logic        stepped_clear;
    logic        ref_stop_seen;

    sync_bus #(.WIDTH(5),  .RESET(DIV_RESET))    n_sync      (.clk(ref_clk), .rst_n(ref_rst_n), .d(n_pclk),          .q(n_request));
    sync_bus #(.WIDTH(14), .RESET(FORCE_RESET))  force_sync  (.clk(ref_clk), .rst_n(ref_rst_n), .d(force_pclk),      .q(force_word));
    sync_bus #(.WIDTH(16), .RESET(THRESH_RESET)) thresh_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(thresholds_pclk), .q(thresholds));
    sync_cell #(.WIDTH(3)) toggle_sync (
        .clk(ref_clk), .rst_n(ref_rst_n), .d({stepped_clear_toggle, lol_clear_toggle, recal_toggle}), .q(toggles_ref)
    );
    sync_cell stop_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(ref_stop), .q(ref_stop_seen));

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n)
            toggles_last <= '0;
        else
            toggles_last <= toggles_ref;

    assign recal_request = toggles_ref[0] ^ toggles_last[0];
    assign lol_clear     = toggles_ref[1] ^ toggles_last[1];
    assign stepped_clear = toggles_ref[2] ^ toggles_last[2];

    // Counters, CLK8 into REF
    logic [11:0] ticks;
    logic [11:0] half_ticks;

    freq_counter counter (
        .clk8(clk8), .clk8_rst_n(clk8_rst_n), .ref_clk(ref_clk), .ref_rst_n(ref_rst_n),
        .ticks(ticks), .half_ticks(half_ticks)
    );

    // Sequencer and its helpers on REF
    logic               comparator_abort;
    logic               search_start;
    logic               measure_start;
    logic               track;
    logic               band_load;
    logic               window_done;
    logic [11:0]        count;
    logic signed [12:0] error;
    logic               search_done;
    logic [11:0]        search_count;
    logic               search_extended;
    logic               trim_start;
    logic [11:0]        gain;
    logic               trim_busy;
    logic [5:0]         trim_computed;
    logic               trim_clamped;
    logic [4:0]         n;
    logic               up2_ref;
    logic               dn2_ref;
    logic               count_ok;
    logic [3:0]         state_code;
    logic               locked;
    logic               settled;
    logic               relocking;
    logic               step_up;
    logic               step_down;
    logic [3:0]         band_steps;
    logic               band_limit;
    logic               stepped;

    pll_sequencer #(.DIV_RESET(DIV_RESET)) sequencer (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .n_request(n_request),
        .force_band_enable(force_word[0]),
        .force_trim_enable(force_word[1]), .force_trim(force_word[13:8]),
        .recal_disable(force_word[2]),
        .lock_tolerance(thresholds[3:0]), .recal_tolerance(thresholds[7:4]),
        .recal_request(recal_request), .ref_stop_seen(ref_stop_seen), .locked(locked),
        .relocking(relocking),
        .comparator_abort(comparator_abort), .search_start(search_start),
        .measure_start(measure_start), .track(track), .band_load(band_load),
        .window_done(window_done), .count(count), .error(error),
        .search_done(search_done), .search_count(search_count), .search_extended(search_extended),
        .trim_start(trim_start), .gain(gain), .trim_busy(trim_busy),
        .trim_computed(trim_computed),
        .n(n), .trim(trim), .up2(up2_ref), .dn2(dn2_ref), .pfd_en(pfd_en),
        .preset(preset), .div_rst(div_rst), .cal_fail(cal_fail), .count_ok(count_ok),
        .state_code(state_code)
    );

    window_comparator comparator (
        .clk(ref_clk), .rst_n(ref_rst_n), .ticks(half_ticks), .n(n),
        .abort(comparator_abort), .search_start(search_start), .measure_start(measure_start),
        .track(track), .band_load(band_load), .band_value(force_word[7:4]),
        .step_up(step_up), .step_down(step_down),
        .band(band), .window_done(window_done), .count(count), .error(error),
        .search_done(search_done), .search_count(search_count), .search_extended(search_extended)
    );

    pump_trim trimmer (
        .clk(ref_clk), .rst_n(ref_rst_n), .start(trim_start), .n(n), .gain(gain),
        .busy(trim_busy), .trim(trim_computed), .clamped(trim_clamped)
    );

    lock_detect lock_detector (
        .clk(ref_clk), .rst_n(ref_rst_n), .phok(phok), .enable(track), .step(step_up | step_down),
        .count_ok(count_ok),
        .ref_stop(ref_stop), .ref_stop_seen(ref_stop_seen), .lol_clear(lol_clear),
        .locked(locked), .settled(settled), .lock(lock), .lol(lol)
    );

    // VCTRL window, asynchronous from the comparators
    logic [1:0] window_ref;

    sync_cell #(.WIDTH(2)) window_sync (
        .clk(ref_clk), .rst_n(ref_rst_n), .d({vctrl_high, vctrl_low}), .q(window_ref)
    );

    band_step stepper (
        .clk(ref_clk), .rst_n(ref_rst_n), .clear(!track), .enable(!force_word[3]), .locked(locked),
        .settled(settled), .stepped_clear(stepped_clear),
        .window_high(window_ref[1]), .window_low(window_ref[0]), .band(band),
        .step_up(step_up), .step_down(step_down), .relocking(relocking),
        .steps(band_steps), .limit(band_limit), .stepped(stepped)
    );

    // Readout and watchdog
    logic [11:0] freq_count;
    logic        freq_valid;
    logic        out_of_range;

    freq_monitor monitor (
        .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .clk8(clk8), .clk8_rst_n(clk8_rst_n),
        .ticks(ticks), .n(n), .range_tolerance(thresholds[15:8]), .ref_stop_seen(ref_stop_seen),
        .freq_count(freq_count), .freq_valid(freq_valid), .out_of_range(out_of_range),
        .ref_stop(ref_stop)
    );

    // Outputs to the analog side
    assign p   = 4'(n - 5'd16);
    assign up2 = up2_ref & ~ref_stop;
    assign dn2 = dn2_ref & ~ref_stop;

    // REF and CLK8 to PCLK
    // Flags and readout cross as one word, so STATUS and FREQ always agree
    sync_bus #(.WIDTH(25)) status_sync (
        .clk(pclk), .rst_n(pclk_rst_n),
        .d({stepped, band_steps, band_limit, trim_clamped, out_of_range, freq_valid, ref_stop, cal_fail, lol, lock,
            freq_count}),
        .q({stepped_pclk, steps_pclk, flags_pclk, freq_pclk})
    );
    sync_bus #(.WIDTH(4))  state_sync (.clk(pclk), .rst_n(pclk_rst_n), .d(state_code), .q(state_pclk));
    sync_bus #(.WIDTH(26)) codes_sync (.clk(pclk), .rst_n(pclk_rst_n), .d({gain, p, trim, band}), .q(codes_pclk));

endmodule
