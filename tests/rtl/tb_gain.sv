`timescale 1ns/1ps

// Gain path test: the sequencer and the pump trim fed with synthetic window
// counts at corner gains, each count off by one in the worst direction
module tb_gain;

    localparam real T_REF  = 4.0e-9;
    localparam real I2     = 8.0e-6;
    localparam real C_LOOP = 6.2e-12;
    localparam real VMID   = 0.35;
    localparam int  SETTLE_WINDOW = 68;

    logic clk = 0;
    logic rst_n = 0;

    always #2 clk = ~clk;

    // Sequencer and trim
    logic [4:0]  n_request = 5'd20;
    logic        measure_start;
    logic        search_start;
    logic        band_load;
    logic        comparator_abort;
    logic        track;
    logic        window_done = 0;
    logic [11:0] count = 0;
    logic signed [12:0] error;
    logic        trim_start;
    logic [11:0] gain;
    logic        trim_busy;
    logic [5:0]  trim_computed;
    logic        clamped;
    logic [4:0]  n;
    logic [5:0]  trim;
    logic        up2;
    logic        dn2;
    logic        pfd_en;
    logic        preset;
    logic        div_rst;
    logic        cal_fail;
    logic        count_ok;
    logic [3:0]  state_code;

    assign error = $signed({1'b0, count}) - $signed({1'b0, 12'(n) << 4});

    pll_sequencer sequencer (
        .clk(clk), .rst_n(rst_n),
        .n_request(n_request), .force_band_enable(1'b1),
        .force_trim_enable(1'b0), .force_trim(6'd0), .recal_disable(1'b1),
        .lock_tolerance(4'd1), .recal_tolerance(4'd3),
        .recal_request(1'b0), .ref_stop_seen(1'b0), .locked(1'b0),
        .comparator_abort(comparator_abort), .search_start(search_start),
        .measure_start(measure_start), .track(track), .band_load(band_load),
        .window_done(window_done), .count(count), .error(error),
        .search_done(1'b0), .search_count(12'd0), .search_extended(1'b0),
        .trim_start(trim_start), .gain(gain), .trim_busy(trim_busy),
        .trim_computed(trim_computed),
        .n(n), .trim(trim), .up2(up2), .dn2(dn2), .pfd_en(pfd_en),
        .preset(preset), .div_rst(div_rst), .cal_fail(cal_fail), .count_ok(count_ok),
        .state_code(state_code)
    );

    pump_trim trimmer (
        .clk(clk), .rst_n(rst_n), .start(trim_start), .n(n), .gain(gain),
        .busy(trim_busy), .trim(trim_computed), .clamped(clamped)
    );

    // Synthetic loop: VINT moves I2 T_REF / C a cycle while a coarse pump is
    // on, and the window count follows it at the given gain
    real volts_per_cycle;
    real counts_per_volt;
    real start_offset;
    real volts = VMID;
    int  window_index = 0;
    bit  move_low = 1;
    bit  toward_up;
    int  timer = 0;
    bit  counting = 0;
    int  bursts[$];
    int  burst_length = 0;
    bit  burst_up;
    real true_counts[$];

    function automatic real true_count();
        return 16.0 * n_request + start_offset + counts_per_volt * (volts - VMID);
    endfunction

    // Windows 1 and 2 follow the two gain bursts. Each is read one count off
    // its rounded value, in the direction that makes the move read low (or high).
    function automatic int read_count(input real exact, input int index);
        int rounded;
        rounded = $rtoi($floor(exact + 0.5));
        if (index == 1)
            return (toward_up == move_low) ? rounded + 1 : rounded - 1;
        else if (index == 2)
            return (toward_up == move_low) ? rounded - 1 : rounded + 1;
        else
            return rounded;
    endfunction

    always @(posedge clk) begin
        if (up2) volts = volts + volts_per_cycle;
        if (dn2) volts = volts - volts_per_cycle;
        if (preset) volts = VMID;

        if (up2 || dn2) begin
            burst_length++;
            burst_up = up2;
        end else if (burst_length > 0) begin
            bursts.push_back(burst_up ? burst_length : -burst_length);
            burst_length = 0;
        end

        window_done <= 1'b0;
        if (!rst_n)
            counting = 0;
        else if (measure_start) begin
            counting = 1;
            timer    = SETTLE_WINDOW;
        end else if (counting && --timer == 0) begin
            counting = 0;
            true_counts.push_back(true_count());
            count       <= 12'(read_count(true_count(), window_index));
            window_done <= 1'b1;
            window_index++;
        end
    end

    // One calibration at a corner gain
    int errors = 0;
    string case_name;

    task automatic fail(input string message);
        errors++;
        $display("  error: %s", message);
    endtask

    task automatic calibrate(input string corner, input real kvco, input real cscale, input int ratio,
                             input real offset_cycles, input bit low, output int trim_out,
                             output bit clamped_out, output real gain_error_pct);
        real true_move;
        real exact_base;
        real ideal;
        int  quotient;
        int  expected;
        int  deadline;

        rst_n = 0;
        n_request = 5'(ratio);
        volts_per_cycle = I2 * T_REF / (C_LOOP * cscale);
        counts_per_volt = kvco * 64.0 * T_REF / 4.0;
        toward_up = offset_cycles > 0.0;

        // The window after the first burst reads an exact whole count, so that
        // rounding adds nothing to the count that is read one off
        start_offset = -offset_cycles * volts_per_cycle * counts_per_volt;
        exact_base = 16.0 * ratio + start_offset
                   + (toward_up ? -32.0 : 32.0) * volts_per_cycle * counts_per_volt;
        start_offset = start_offset - (exact_base - $floor(exact_base));
        move_low = low;
        volts = VMID;
        window_index = 0;
        bursts.delete();
        true_counts.delete();
        repeat (3) @(posedge clk);
        #0.5 rst_n = 1;

        deadline = 3000;
        while (div_rst && !cal_fail && deadline-- > 0) @(posedge clk);
        if (div_rst) begin
            fail($sformatf("%s N = %0d: no hand-off (cal_fail %0b)", corner, ratio, cal_fail));
            trim_out = -1;
            clamped_out = 0;
            gain_error_pct = 100.0;
            return;
        end

        true_move = true_counts[2] - true_counts[1];
        if (!toward_up) true_move = -true_move;
        gain_error_pct = 100.0 * (real'(gain) - true_move) / true_move;
        ideal = 60.0 * ratio / true_move;
        quotient = (60 * ratio + gain / 2) / gain;
        expected = quotient < 8 ? 0 : quotient > 71 ? 63 : quotient - 8;
        trim_out = trim;
        clamped_out = clamped;
        $display("  %s %.1f GHz/V N = %0d, target %s, move read %s: true %.2f, read %0d (%.1f%%), TRIM %0d (%.1f unrounded), clamped %0b",
                 corner, kvco / 1.0e9, ratio, toward_up ? "above" : "below", low ? "low" : "high",
                 true_move, gain, gain_error_pct,
                 trim, ideal - 8.0, clamped);

        if (bursts.size() < 2 || bursts[0] != (toward_up ? -32 : 32) || bursts[1] != (toward_up ? 64 : -64))
            fail("gain bursts not 32 away and 64 toward the target");
        if (trim != expected) fail($sformatf("TRIM %0d, expected %0d from gain %0d", trim, expected, gain));
        if (clamped != (quotient < 8 || quotient > 71)) fail("clamp flag differs from the quotient");
    endtask

    // Worst-case gain reads at a corner, both directions, both ratios
    task automatic corner_gains(input string corner, input real kvco, input real cscale);
        int  trim_value;
        bit  was_clamped;
        real error_pct;
        for (int r = 0; r < 2; r++)
            for (int side = 0; side < 2; side++)
                for (int low = 0; low < 2; low++) begin
                    calibrate(corner, kvco, cscale, r ? 24 : 16, side ? 10.0 : -10.0, low,
                              trim_value, was_clamped, error_pct);
                    if (error_pct > 10.0 || error_pct < -10.0)
                        fail($sformatf("gain off by %.1f%%", error_pct));
                    if (was_clamped) fail("TRIM clamped at a corner gain");
                end
    endtask

    initial begin
        int  trim_value;
        bit  was_clamped;
        real error_pct;
        if (!$value$plusargs("case=%s", case_name)) case_name = "gain_ss_hot";

        if (case_name == "gain_ss_hot") begin
            corner_gains("ss_hot", 1.2e9, 1.1);
            corner_gains("ss_hot", 1.5e9, 1.1);
        end else if (case_name == "gain_ff_cold") begin
            corner_gains("ff_cold", 4.7e9, 0.9);
            corner_gains("ff_cold", 3.0e9, 0.9);
        end else if (case_name == "gain_clamp") begin
            calibrate("ss_hot", 0.6e9, 1.1, 24, 10.0, 0, trim_value, was_clamped, error_pct);
            if (trim_value != 63 || !was_clamped) fail("low gain at N = 24 did not clamp TRIM at 63");
            calibrate("ff_cold", 9.0e9, 0.9, 16, -10.0, 0, trim_value, was_clamped, error_pct);
            if (trim_value != 0 || !was_clamped) fail("high gain at N = 16 did not clamp TRIM at 0");
        end else
            fail({"unknown case ", case_name});

        if (errors == 0)
            $display("CASE %s PASS", case_name);
        else
            $display("CASE %s FAIL (%0d errors)", case_name, errors);
        $finish;
    end

endmodule
