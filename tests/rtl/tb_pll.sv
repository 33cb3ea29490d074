`timescale 1ns/1ps

// Logic testbench around the real-number loop model; +case=NAME picks the
// scenario and +params=PATH the model's parameter file
module tb_pll;

    parameter int DIV_RESET   = 20;
    parameter int FORCE_RESET = 0;

    localparam logic [7:0] CTRL   = 8'h00;
    localparam logic [7:0] DIV    = 8'h04;
    localparam logic [7:0] FORCE  = 8'h08;
    localparam logic [7:0] STATUS = 8'h0C;
    localparam logic [7:0] CODES  = 8'h10;
    localparam logic [7:0] FREQ   = 8'h14;
    localparam logic [7:0] THRESH = 8'h18;

    localparam real F_REF      = 250.0e6;
    localparam real HALF_COUNT = 15.625e6;
    localparam int  S_SEARCH   = 1;
    localparam int  S_DEADBEAT = 7;
    localparam int  S_CHECK    = 8;

    // Clocks, reset and bus
    logic        ref_clk = 0;
    logic        pclk    = 0;
    logic        rst_n;
    logic        presetn;
    logic        psel    = 0;
    logic        penable = 0;
    logic        pwrite  = 0;
    logic [7:0]  paddr   = 0;
    logic [31:0] pwdata  = 0;
    wire  [31:0] prdata;
    wire         pready;
    wire         pslverr;

    // Loop signals
    wire       clk8;
    wire       phok;
    wire       div;
    wire       vctrl_high;
    wire       vctrl_low;
    wire [3:0] band;
    wire [5:0] trim;
    wire [3:0] p;
    wire       up2;
    wire       dn2;
    wire       pfd_en;
    wire       preset;
    wire       div_rst;
    wire       bias_en;
    wire       lock;
    wire       lol;
    wire       cal_fail;
    wire       ref_stop;

    pll_ctrl #(.DIV_RESET(5'(DIV_RESET)), .FORCE_RESET(14'(FORCE_RESET))) dut (
        .ref_clk(ref_clk), .clk8(clk8), .pclk(pclk), .rst_n(rst_n), .presetn(presetn),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .phok(phok), .vctrl_high(vctrl_high), .vctrl_low(vctrl_low),
        .band(band), .trim(trim), .p(p), .up2(up2), .dn2(dn2), .pfd_en(pfd_en),
        .preset(preset), .div_rst(div_rst), .bias_en(bias_en),
        .lock(lock), .lol(lol), .cal_fail(cal_fail), .ref_stop(ref_stop)
    );

    pll_model model (
        .ref_clk(ref_clk), .band(band), .trim(trim), .p(p), .up2(up2), .dn2(dn2),
        .pfd_en(pfd_en), .preset(preset), .div_rst(div_rst), .bias_en(bias_en),
        .clk8(clk8), .phok(phok), .div(div), .vctrl_high(vctrl_high), .vctrl_low(vctrl_low)
    );

    // Reference, 250 MHz, with a stop and a one-off delay
    bit  ref_run   = 1;
    int  ref_delay = 0;

    initial
        forever begin
            while (!ref_run) #1;
            #2 ref_clk = 1;
            #2 ref_clk = 0;
            if (ref_delay > 0) begin
                #(ref_delay);
                ref_delay = 0;
            end
        end

    always #5 pclk = ~pclk;

    // Reset falls at 1 ns, so every asynchronous reset sees an edge
    initial begin
        rst_n   = 1;
        presetn = 1;
        #1;
        rst_n   = 0;
        presetn = 0;
    end

    // Bookkeeping
    string case_name;
    int    errors = 0;
    int    n_value;
    int    cycles = 0;
    real   released_at = 0.0;
    int    lock_cycle = -1;
    int    handoff_cycle = -1;
    int    handoffs = 0;
    int    presets = 0;
    int    phok_run = 0;
    int    bursts[$];
    int    burst_length = 0;
    bit    burst_up = 0;
    bit    burst_active = 0;
    int    clk8_edges = 0;
    bit    out_checks = 0;

    task automatic fail(input string message);
        errors++;
        $display("  error at %0.1f ns (cycle %0d): %s", $realtime, cycles, message);
    endtask

    always @(posedge ref_clk)
        if (rst_n) cycles++;

    always @(posedge clk8)
        clk8_edges++;

    // PHOK as the logic samples it, on the REF falling edge
    always @(negedge ref_clk)
        if (phok) phok_run++;
        else      phok_run = 0;

    // Lock needs LOCK_RUN consecutive PHOK cycles, in every case
    localparam int LOCK_RUN = 80;

    always @(posedge lock) begin
        if (lock_cycle < 0) lock_cycle = cycles;
        if (phok_run < LOCK_RUN && !model.phok_forced)
            fail($sformatf("LOCK after %0d consecutive PHOK cycles", phok_run));
    end

    // The window count only vouches for lock once a tracking window has ended
    bit tracking_window_seen = 0;

    always @(posedge ref_clk)
        if (!dut.track)
            tracking_window_seen = 0;
        else begin
            if (dut.count_ok && !tracking_window_seen)
                fail("count_ok high in tracking before its first window ended");
            if (dut.window_done || dut.count_ok) tracking_window_seen = 1;
        end

    // Phase record from each hand-off, REF and DIV rising edges
    real ref_times[$];
    real div_times[$];

    always @(negedge div_rst)
        if (rst_n) begin
            handoffs++;
            handoff_cycle = cycles;
            ref_times.delete();
            div_times.delete();
        end

    always @(posedge ref_clk)
        if (!div_rst) ref_times.push_back($realtime);

    always @(posedge div)
        if (!div_rst) div_times.push_back($realtime);

    always @(posedge preset)
        if (rst_n) presets++;

    // The pump's DN servo needs SERVO_NS after a TRIM change before the PFD closes
    // the loop (the pump's step deck at ss_hot and ff_cold). The sequencer counts
    // the wait in REF cycles, so it is checked here at the fastest reference the
    // specification allows, 6 GHz / 16, whatever this bench's own REF.
    localparam real SERVO_NS    = 400.0;
    localparam real F_REF_FAST  = 375.0e6;
    int trim_changed_cycle = 0;

    always @(trim)
        trim_changed_cycle = cycles;

    always @(posedge pfd_en)
        if (rst_n) begin
            if ((cycles - trim_changed_cycle) * 1.0e9 / F_REF_FAST < SERVO_NS)
                fail($sformatf("PFD enabled %0d REF cycles after a TRIM change, under %0.0f ns at 375 MHz",
                               cycles - trim_changed_cycle, SERVO_NS));
        end

    // Sequencer states with their cycle, with +trace
    bit trace = 0;
    initial trace = $test$plusargs("trace");

    always @(dut.state_code)
        if (trace) $display("  state %0d at cycle %0d", dut.state_code, cycles);

    // Largest tracking-window error since the last clear, in half-counts
    int worst_window = 0;
    always @(posedge ref_clk)
        if (dut.track && dut.window_done)
            if ((dut.error < 0 ? -dut.error : dut.error) > worst_window)
                worst_window = dut.error < 0 ? -dut.error : dut.error;

    // Coarse bursts in reference cycles, positive up
    always @(posedge ref_clk) begin
        if (up2 || dn2) begin
            burst_length++;
            burst_up     = up2;
            burst_active = 1;
        end else if (burst_active) begin
            bursts.push_back(burst_up ? burst_length : -burst_length);
            burst_length = 0;
            burst_active = 0;
        end
    end

    // Comparator window lengths in reference cycles, split into the band search's
    // and every other, with the search's own length from its start to its result.
    // A search whose band 15 trial reads below the target keeps band 15 with no
    // choice between neighbours, so its result comes a cycle sooner. The search is
    // timed with its own edge count, because `cycles` is advanced by another block
    // on the same edge, in either order.
    localparam int W_COUNT = 2;
    int search_windows[$];
    int other_windows[$];
    int window_running = 0;
    int search_edges   = 0;
    int search_started = -1;
    int search_cycles  = -1;
    bit search_top     = 0;

    always @(posedge ref_clk) begin
        if (dut.comparator.window_state != W_COUNT)
            window_running = 0;
        else begin
            window_running++;
            if (dut.comparator.window_end) begin
                if (dut.state_code == S_SEARCH) search_windows.push_back(window_running);
                else                            other_windows.push_back(window_running);
                window_running = 0;
            end
        end

        if (dut.state_code == S_SEARCH && dut.comparator.window_end && band == 4'd15 && dut.comparator.below)
            search_top = 1;
        if (dut.search_start) begin
            search_started = search_edges;
            search_top     = 0;
        end
        if (dut.search_done && search_started >= 0) search_cycles = search_edges - search_started;
        search_edges++;
    end

    // CLK8 edges counted here over each readout window. The readout takes the
    // counter three REF edges late (two synchroniser flops and the decoder).
    localparam int HISTORY = 1024;
    int clk8_at [HISTORY];
    int ref_index = 0;
    int freq_expected = -1;
    int freq_windows = 0;

    always @(posedge ref_clk) begin
        clk8_at[ref_index % HISTORY] = clk8_edges;
        if (dut.monitor.timer == 0 && !dut.monitor.ref_stop_seen
                && dut.monitor.n == dut.monitor.window_n && ref_index >= 259) begin
            freq_expected = clk8_at[(ref_index - 3) % HISTORY] - clk8_at[(ref_index - 259) % HISTORY];
            freq_windows++;
        end
        ref_index++;
    end

    // No unknown output once checking starts
    wire [68:0] outputs = {band, trim, p, up2, dn2, pfd_en, preset, div_rst, bias_en,
                           lock, lol, cal_fail, ref_stop, pready, pslverr, prdata};

    always @(posedge pclk)
        if (out_checks && (^outputs) === 1'bx)
            fail($sformatf("unknown output %b", outputs));

    // APB3
    task automatic apb(input bit write, input logic [7:0] address, input logic [31:0] data,
                       output logic [31:0] read_data, output bit error);
        int waits;
        @(posedge pclk);
        #1;
        psel    = 1;
        penable = 0;
        pwrite  = write;
        paddr   = address;
        pwdata  = data;
        @(posedge pclk);
        #1;
        penable = 1;
        waits   = 0;
        #1;
        while (!pready) begin
            @(posedge pclk);
            #1;
            if (++waits > 20) begin
                fail("APB access never completed");
                break;
            end
        end
        read_data = prdata;
        error     = pslverr;
        @(posedge pclk);
        #1;
        psel    = 0;
        penable = 0;
        pwrite  = 0;
    endtask

    task automatic apb_write(input logic [7:0] address, input logic [31:0] data, output bit error);
        logic [31:0] unused;
        apb(1, address, data, unused, error);
    endtask

    task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
        bit error;
        apb(0, address, 0, data, error);
        if (error) fail($sformatf("PSLVERR on read of %h", address));
    endtask

    // Model set-up through its scales
    function automatic real mid_frequency(input int b);
        return model.freq_scale * model.band_scale[b] * model.table_frequency(b, model.vmid);
    endfunction

    // Band b at VMID reads `ratio` times the target of N = n
    task automatic place_band(input int b, input int n, input real ratio);
        model.freq_scale = ratio * n * F_REF / (model.band_scale[b] * model.table_frequency(b, model.vmid));
    endtask

    // Band nearest the target at VMID, and whether its neighbour is within two half-counts of a tie
    task automatic nearest_band(input int n, output int best, output bit tie);
        real target;
        real distance;
        real best_distance;
        real second;
        target = n * F_REF;
        best = 0;
        best_distance = 1.0e30;
        second = 1.0e30;
        for (int b = 0; b < 16; b++) begin
            distance = mid_frequency(b) - target;
            if (distance < 0.0) distance = -distance;
            if (distance < best_distance) begin
                second = best_distance;
                best_distance = distance;
                best = b;
            end else if (distance < second)
                second = distance;
        end
        tie = second - best_distance < 2.0 * HALF_COUNT;
    endtask

    // Tuning slope of band b about VMID, scales applied, in Hz/V
    function automatic real band_slope(input int b);
        return model.freq_scale * model.band_scale[b] * model.gain_scale
             * (model.table_frequency(b, model.vmid + 0.15) - model.table_frequency(b, model.vmid - 0.15)) / 0.3;
    endfunction

    // Reset release and waits
    task automatic start(input bit with_ref = 1);
        ref_run = with_ref;
        #100;
        presetn = 1;
        rst_n   = 1;
        released_at = $realtime;
        out_checks  = 1;
    endtask

    task automatic wait_cycles(input int count);
        int deadline;
        deadline = cycles + count;
        while (cycles < deadline) @(posedge ref_clk);
    endtask

    task automatic wait_lock(input int limit, output bit ok);
        int deadline;
        deadline = cycles + limit;
        ok = 0;
        while (cycles < deadline && !ok) begin
            @(posedge ref_clk);
            ok = lock;
        end
    endtask


    // FREQ against the testbench's own CLK8 count of the same 256 cycles, and
    // the range flag against the distance of that count from 32N
    task automatic check_freq(input int n, output int count);
        logic [31:0] freq;
        logic [31:0] status;
        logic [31:0] thresholds;
        int windows;
        int deadline;
        int expected;
        int distance;
        int tolerance;
        windows  = freq_windows;
        deadline = cycles + 600;
        count    = -1;
        while (freq_windows == windows && cycles < deadline) @(posedge ref_clk);
        if (freq_windows == windows) begin
            fail("no readout window ended");
            return;
        end
        expected = freq_expected;
        wait_cycles(20);
        apb_read(FREQ, freq);
        apb_read(STATUS, status);
        apb_read(THRESH, thresholds);
        count     = freq[11:0];
        tolerance = thresholds[15:8];
        distance  = expected > 32 * n ? expected - 32 * n : 32 * n - expected;
        $display("  FREQ %0d (%0d counted here, 32N = %0d), valid %0b, out of range %0b",
                 count, expected, 32 * n, freq[16], freq[17]);
        if (!freq[16]) fail("FREQ not valid");
        if (count - expected > 1 || expected - count > 1)
            fail($sformatf("FREQ %0d against %0d CLK8 cycles counted over the window", count, expected));
        if (distance > tolerance + 1 && !freq[17])
            fail($sformatf("out-of-range flag clear %0d counts from 32N", distance));
        if (distance < tolerance - 1 && freq[17])
            fail($sformatf("out-of-range flag set %0d counts from 32N", distance));
        if (status[5:4] != freq[17:16])
            fail("STATUS and FREQ flags disagree");
    endtask

    // First hand-off cycle from which the phase error stays within 10 ps of
    // its settled value (mean of the last four) to the end of the record, or
    // -1 when that holds for fewer than 16 cycles or an edge is missing
    real errors_ps[$];

    task automatic phase_settle(output int settle_cycle, output real settled, output real settle_time);
        real error;
        real nearest;
        int  j;
        int  first;
        int  last_off;
        int  size;
        settle_cycle = -1;
        settled = 0.0;
        settle_time = -1.0;
        errors_ps.delete();
        j = 0;
        first = -1;
        // A REF edge within half a period of now may still get its DIV edge
        for (int i = 0; i < ref_times.size() && ref_times[i] + 2.0 < $realtime; i++) begin
            nearest = 1.0e9;
            while (j < div_times.size() && div_times[j] < ref_times[i] - 2.0) j++;
            for (int k = j; k < div_times.size() && div_times[k] <= ref_times[i] + 2.0; k++)
                if ((div_times[k] - ref_times[i]) * (div_times[k] - ref_times[i]) < nearest * nearest)
                    nearest = div_times[k] - ref_times[i];
            if (nearest > 2.0) begin
                if (first >= 0) begin
                    fail($sformatf("no DIV edge within half a period of REF edge %0d of the record", i));
                    return;
                end
            end else begin
                if (first < 0) first = i;
                errors_ps.push_back(nearest * 1000.0);
            end
        end
        size = errors_ps.size();
        if (size < 20) begin
            fail("phase record too short");
            return;
        end
        for (int i = size - 4; i < size; i++)
            settled = settled + errors_ps[i] / 4.0;
        last_off = -1;
        for (int i = 0; i < size; i++) begin
            error = errors_ps[i] - settled;
            if (error > 10.0 || error < -10.0) last_off = i;
        end
        if (size - (last_off + 1) < 16) return;
        settle_cycle = handoff_cycle + 1 + first + last_off + 1;
        settle_time  = ref_times[first + last_off + 1];
    endtask

    // Codes against the stored gain, readout against the count and 32N
    task automatic check_locked_codes(input int n);
        logic [31:0] codes;
        logic [31:0] status;
        int gain;
        int quotient;
        int expected;
        int count;
        real error_pct;
        apb_read(CODES, codes);
        apb_read(STATUS, status);
        gain = codes[31:20];
        if (codes[3:0] !== band) fail("CODES.BAND differs from the port");
        if (codes[19:16] !== p) fail("CODES.P differs from the port");
        if (gain < 8) fail($sformatf("gain of %0d half-counts", gain));
        else begin
            quotient = (60 * n + gain / 2) / gain;
            expected = quotient < 8 ? 0 : quotient > 71 ? 63 : quotient - 8;
            if (codes[13:8] != expected || trim != expected)
                fail($sformatf("TRIM %0d for gain %0d, expected %0d", trim, gain, expected));
            if (status[6] != (quotient < 8 || quotient > 71))
                fail($sformatf("TRIM_CLAMPED %0b for quotient %0d", status[6], quotient));
        end

        // The first window may still hold acquisition
        check_freq(n, count);
        check_freq(n, count);
        error_pct = 100.0 * (real'(count) - 32 * n) / (32 * n);
        if (error_pct > 0.5 || error_pct < -0.5)
            fail($sformatf("FREQ %0d against 32N = %0d (%.2f%%) in lock", count, 32 * n, error_pct));
        $display("  band %0d, gain %0d half-counts over 64 cycles, TRIM %0d, FREQ %0d of %0d (%.2f%%)",
                 band, gain, trim, count, 32 * n, error_pct);
    endtask

    // Bursts of a calibration: away, toward, then dead-beat
    task automatic check_bursts();
        if (bursts.size() < 2) begin
            fail($sformatf("%0d coarse bursts", bursts.size()));
            return;
        end
        if (bursts[0] != 32 && bursts[0] != -32)
            fail($sformatf("first gain burst of %0d cycles", bursts[0]));
        if (bursts[1] != -2 * bursts[0])
            fail($sformatf("second gain burst of %0d cycles after %0d", bursts[1], bursts[0]));
        for (int i = 2; i < bursts.size(); i++)
            if (bursts[i] > 40 || bursts[i] < -40)
                fail($sformatf("dead-beat burst of %0d cycles", bursts[i]));
        if (bursts.size() > 5) fail($sformatf("%0d bursts", bursts.size()));
    endtask

    // Search windows of 32 cycles, four or five of them, and every other window of 64
    localparam int SEARCH_WINDOW = 32;
    localparam int WINDOW        = 64;

    task automatic check_windows();
        int extra;
        if (search_windows.size() < 4 || search_windows.size() > 5)
            fail($sformatf("%0d band search windows", search_windows.size()));
        foreach (search_windows[i])
            if (search_windows[i] != SEARCH_WINDOW)
                fail($sformatf("band search window of %0d cycles", search_windows[i]));
        foreach (other_windows[i])
            if (other_windows[i] != WINDOW)
                fail($sformatf("window of %0d cycles outside the search", other_windows[i]));
        // Two cycles after the last window for the choice, one when band 15 is kept
        extra = search_cycles - search_windows.size() * (SEARCH_WINDOW + 4);
        if (extra != (search_top ? 1 : 2))
            fail($sformatf("band search of %0d cycles with %0d windows, %0s", search_cycles,
                           search_windows.size(), search_top ? "band 15 kept" : "with the choice"));
        $display("  band search of %0d windows in %0d cycles%0s", search_windows.size(), search_cycles,
                 search_top ? ", band 15 kept" : "");
    endtask

    // Cold start to lock, timed from reset release to the settled phase
    task automatic cold_start(input int n, input int expected_band);
        bit ok;
        int settle_cycle;
        real settled;
        real settle_time;
        start();
        wait_lock(2000, ok);
        if (!ok) begin
            fail($sformatf("no lock at N = %0d (band %0d, cal_fail %0b)", n, band, cal_fail));
            return;
        end
        if (expected_band >= 0 && band != expected_band)
            fail($sformatf("band %0d, expected %0d", band, expected_band));
        check_bursts();
        check_windows();
        check_locked_codes(n);
        phase_settle(settle_cycle, settled, settle_time);
        $display("  cold start at N = %0d: hand-off at cycle %0d, phase settled (%.2f ps) from cycle %0d (%.2f us), LOCK at cycle %0d, %0d bursts",
                 n, handoff_cycle, settled, settle_cycle, settle_cycle * 0.004, lock_cycle, bursts.size());
        if (settle_cycle < 0) fail("phase never settled");
        else begin
            if (settle_cycle > 1000) fail("cold start over 4 us");
            if (lock_cycle < settle_cycle) fail("LOCK before the phase had settled");
        end
    endtask

    // Cases
    task automatic case_cold(input int expected_band);
        cold_start(n_value, expected_band);
        if (presets != 0) fail("recalibration during cold start");
    endtask

    // Bursts before CAL_FAIL: two for the gain, then the dead-beat corrections
    task automatic case_cal_fail(input int expected_band, input int expected_bursts);
        logic [31:0] status;
        bit error;
        int fail_cycle;
        start();
        while (!cal_fail && cycles < 3000) @(posedge ref_clk);
        if (!cal_fail) begin
            fail("no CAL_FAIL");
            return;
        end
        fail_cycle = cycles;
        $display("  CAL_FAIL at cycle %0d, band %0d, %0d bursts", fail_cycle, band, bursts.size());
        if (bursts.size() != expected_bursts)
            fail($sformatf("%0d bursts before CAL_FAIL, expected %0d", bursts.size(), expected_bursts));
        if (expected_band >= 0 && band != expected_band)
            fail($sformatf("band %0d, expected %0d", band, expected_band));
        wait_cycles(500);
        if (!cal_fail || up2 || dn2 || pfd_en || !div_rst || lock)
            fail("CAL_FAIL state left the pumps or divider active");
        apb_read(STATUS, status);
        if (!status[2]) fail("STATUS.CAL_FAIL clear");

        // Software restarts it, and it fails again
        apb_write(CTRL, 32'h3, error);
        while (cal_fail && cycles < fail_cycle + 600) @(posedge ref_clk);
        if (cal_fail) fail("RECAL did not clear CAL_FAIL");
        while (!cal_fail && cycles < fail_cycle + 4000) @(posedge ref_clk);
        if (!cal_fail) fail("second calibration did not end");
    endtask

    task automatic case_within_one();
        bit ok;
        place_band(5, n_value, 1.0025);
        start();
        wait_lock(2000, ok);
        if (!ok) begin
            fail("no lock");
            return;
        end
        if (band != 5) fail($sformatf("band %0d, expected 5", band));
        for (int i = 0; i < bursts.size(); i++)
            $display("  burst %0d: %0d cycles", i, bursts[i]);
        check_bursts();
        check_locked_codes(n_value);
    endtask

    // The coarse pump runs at half strength through the first dead-beat burst,
    // as a tuning curve whose slope there differs from the one measured would
    task automatic case_gain_shift();
        int deadbeats;
        place_band(5, n_value, 1.0);
        fork
            begin
                wait (dut.state_code == S_DEADBEAT);
                model.coarse_scale = 0.5;
                wait (dut.state_code == S_CHECK);
                model.coarse_scale = 1.0;
            end
        join_none
        cold_start(n_value, 5);
        deadbeats = bursts.size() - 2;
        for (int i = 0; i < bursts.size(); i++)
            $display("  burst %0d: %0d cycles", i, bursts[i]);
        if (deadbeats < 2) fail($sformatf("%0d dead-beat corrections, expected two or more", deadbeats));
    endtask

    task automatic case_relock();
        bit ok;
        int held_band;
        int presets_before;
        int dropped;
        int relocked;
        int settle_cycle;
        real settled;
        real settle_time;
        real step_time;
        real relock_time;
        logic [31:0] status;
        bit error;
        start();
        wait_lock(2000, ok);
        if (!ok) begin
            fail("no first lock");
            return;
        end
        wait_cycles(100);
        held_band = band;
        presets_before = presets;

        // Step a few cycles before a window ends, so that two windows read it
        do @(posedge ref_clk); while (!dut.window_done);
        wait_cycles(58);
        worst_window = 0;
        ref_delay = 2;
        wait_cycles(1);
        step_time = $realtime;

        // The record restarts once the error is inside half a period again
        wait_cycles(2);
        ref_times.delete();
        div_times.delete();
        dropped = -1;
        for (int i = 0; i < 20 && dropped < 0; i++) begin
            @(posedge ref_clk);
            if (!lock) dropped = i;
        end
        if (dropped < 0) fail("LOCK held through a 2 ns step");
        if (!lol) fail("LOL not set");
        relocked = cycles;
        wait_lock(1000, ok);
        relock_time = $realtime;
        if (!ok) fail("no relock");
        else $display("  relock from 2 ns at N = %0d: LOCK back after %0d reference cycles, windows up to %0d half-counts off",
                      n_value, cycles - relocked, worst_window);
        wait_cycles(500);

        // LOCK again only once the phase has settled after the step
        phase_settle(settle_cycle, settled, settle_time);
        if (settle_time < 0.0) fail("phase never settled after the step");
        else begin
            $display("  phase settled (%.2f ps) %.0f ns after the step, LOCK back %.0f ns after it",
                     settled, settle_time - step_time, relock_time - step_time);
            if (relock_time < settle_time) fail("LOCK back before the phase had settled");
        end
        if (presets != presets_before) fail("2 ns step started a recalibration");
        if (band != held_band) fail("band changed");
        if (!lock) fail("LOCK lost after relock");
        apb_read(STATUS, status);
        if (!status[1]) fail("STATUS.LOL clear before the write");
        apb_write(STATUS, 32'h2, error);
        wait_cycles(8);
        apb_read(STATUS, status);
        if (lol || status[1]) fail("LOL not cleared by the write");
    endtask

    // CTRL.ENABLE low powers the loop down, high starts it again
    task automatic case_enable_off();
        bit ok;
        bit error;
        int edges;
        start();
        wait_lock(2000, ok);
        if (!ok) begin
            fail("no first lock");
            return;
        end
        apb_write(CTRL, 32'h0, error);
        #1;
        if (bias_en || !preset || !div_rst || pfd_en || lock) fail("ENABLE low left the loop running");
        #100;
        edges = clk8_edges;
        #400;
        if (clk8_edges != edges) fail("CLK8 running with the bias off");
        if (ref_stop) fail("REF_STOP raised while disabled");
        lock_cycle = -1;
        bursts.delete();
        apb_write(CTRL, 32'h1, error);
        #1;
        if (!bias_en) fail("BIAS_EN low after ENABLE");
        wait_lock(2000, ok);
        if (!ok) fail("no lock after ENABLE");
    endtask

    // Stuck 1.5 counts off with no pump: only the unlock timer can recalibrate
    task automatic case_stuck_off();
        bit ok;
        int first_handoff;
        int recal_cycle;
        real scale;
        start();
        @(negedge div_rst);
        first_handoff = cycles;
        scale = model.freq_scale;
        model.pump_scale = 0.0;
        model.update();
        model.freq_scale = scale * (8.0 * n_value + 1.5) * 2.0e9 / 64.0 / model.frequency;
        while (!preset && cycles < first_handoff + 1000) @(posedge ref_clk);
        recal_cycle = cycles - first_handoff;
        model.pump_scale = 1.0;
        model.freq_scale = scale;
        if (!preset) begin
            fail("no recalibration while stuck off frequency");
            return;
        end
        $display("  recalibration %0d reference cycles after hand-off", recal_cycle);
        if (recal_cycle < 256 || recal_cycle > 264)
            fail("recalibration outside 256 to 264 cycles after hand-off");
        wait_lock(2000, ok);
        if (!ok) fail("no lock after recalibration");
    endtask

    task automatic case_ref_stop();
        bit ok;
        real stopped_at;
        logic [31:0] status;
        logic [31:0] freq;
        int count;
        start();
        wait_lock(2000, ok);
        if (!ok) begin
            fail("no first lock");
            return;
        end
        wait_cycles(300);
        @(negedge ref_clk);
        ref_run = 0;
        stopped_at = $realtime;
        wait (ref_stop);
        $display("  REF_STOP %.1f ns after the last REF edge", $realtime - stopped_at);
        if ($realtime - stopped_at > 150.0) fail("REF_STOP late");
        #0.1;
        if (lock) fail("LOCK still set with REF_STOP");
        if (!lol) fail("LOL not set by REF_STOP");
        if (up2 || dn2) fail("coarse pump active with REF stopped");

        // Status takes up to four PCLK cycles to cross
        repeat (4) @(posedge pclk);
        apb_read(STATUS, status);
        if (!status[3] || status[0] || !status[1] || status[4])
            fail($sformatf("STATUS %h with REF stopped", status));
        apb_read(FREQ, freq);
        if (freq[16] || freq[17]) fail("FREQ or its range flag valid with REF stopped");
        #1000;
        ref_run = 1;
        @(posedge ref_clk);
        stopped_at = $realtime;
        wait (!ref_stop);
        $display("  REF_STOP cleared %.1f ns after the first returning REF edge", $realtime - stopped_at);
        wait_lock(3000, ok);
        if (!ok) fail("no lock after REF returned");
        if (presets < 1) fail("no recalibration after REF returned");
        if (!lol) fail("LOL not sticky");
        check_freq(n_value, count);
    endtask

    task automatic case_ref_absent();
        bit ok;
        logic [31:0] status;
        int edges_in_reset;
        ref_run = 0;
        #300;
        edges_in_reset = clk8_edges;
        if (bias_en) fail("BIAS_EN during reset");
        if (edges_in_reset != 0) fail("CLK8 running in reset");
        start(0);
        #0.01;
        if (!bias_en) fail("BIAS_EN not set at reset release");
        #50;
        if (clk8_edges < 10) fail("CLK8 not running after reset release without REF");
        wait (ref_stop);
        $display("  REF_STOP %.1f ns after reset release, with %0d CLK8 edges", $realtime - released_at, clk8_edges);
        if ($realtime - released_at > 200.0) fail("REF_STOP late");
        repeat (4) @(posedge pclk);
        apb_read(STATUS, status);
        if (!status[3]) fail("STATUS.REF_STOP clear");
        if (lock || pfd_en || up2 || dn2) fail("loop active without REF");
        #1000;
        ref_run = 1;
        wait_lock(3000, ok);
        if (!ok) fail("no lock once REF started");
        else $display("  lock %0d reference cycles after REF started", cycles);
    endtask

    task automatic case_ratio_change();
        bit ok;
        bit error;
        int write_cycle;
        int presets_before;
        start();
        wait_lock(2000, ok);
        if (!ok) begin
            fail("no first lock");
            return;
        end

        // Same N, no restart
        presets_before = presets;
        apb_write(DIV, 20, error);
        wait_cycles(50);
        if (presets != presets_before || !lock) fail("rewriting the same N restarted the loop");

        apb_write(DIV, 22, error);
        if (error) fail("PSLVERR on DIV = 22");
        write_cycle = cycles;
        while (!preset && cycles < write_cycle + 20) @(posedge ref_clk);
        if (!preset) fail("no restart after the DIV write");
        #0.01;
        if (p != 6) fail($sformatf("P = %0d when PRESET rose", p));
        $display("  restart %0d reference cycles after the DIV write", cycles - write_cycle);
        lock_cycle = -1;
        bursts.delete();
        wait_lock(2000, ok);
        if (!ok) begin
            fail("no lock at N = 22");
            return;
        end
        check_bursts();
        check_locked_codes(22);
    endtask

    // Directed PHOK from hand-off: LOCK_RUN - 1 good cycles, one miss, then good
    task automatic case_lock_run();
        int miss_cycle;
        start();
        @(negedge div_rst);
        model.phok_forced = 1;
        model.phok_value  = 1;
        miss_cycle = -1;
        for (int i = 0; i < 300; i++) begin
            @(posedge ref_clk);
            #0.1;
            if (lock) begin
                $display("  LOCK after %0d consecutive PHOK cycles, %0d cycles after the miss",
                         phok_run, cycles - miss_cycle);
                if (miss_cycle < 0 || phok_run < LOCK_RUN) fail("LOCK early");
                if (phok_run > LOCK_RUN) fail("LOCK late");
                break;
            end
            if (phok_run == LOCK_RUN - 1 && miss_cycle < 0) begin
                model.phok_value = 0;
                miss_cycle = cycles;
            end else
                model.phok_value = 1;
        end
        if (!lock) fail("no LOCK after the forced PHOK run");
    endtask

    // Forced band and trim from reset, then forced again over the bus
    task automatic case_force_band();
        bit ok;
        bit error;
        int changes;
        logic [3:0] last_band;
        place_band(5, n_value, 1.0);
        start();
        changes = 0;
        last_band = band;
        while (!lock && cycles < 2000) begin
            @(posedge ref_clk);
            if (band != last_band) changes++;
            last_band = band;
        end
        if (!lock) begin
            fail("no lock from the forced band");
            return;
        end
        $display("  lock from forced band %0d at cycle %0d", band, lock_cycle);
        if (band != 4 || changes != 1) fail($sformatf("band %0d after %0d changes, expected 4 after one", band, changes));
        if (trim != 20) fail($sformatf("TRIM %0d, expected the forced 20", trim));

        apb_write(FORCE, 32'h0C67, error);
        apb_write(CTRL, 32'h3, error);
        while (!preset && cycles < 3000) @(posedge ref_clk);
        wait_lock(2000, ok);
        if (!ok) fail("no lock from band 6");
        if (band != 6 || trim != 12) fail($sformatf("band %0d, TRIM %0d, expected 6 and 12", band, trim));
    endtask

    task automatic case_apb_ref_stopped();
        bit ok;
        bit error;
        logic [31:0] data;
        real t;
        start();
        wait_lock(2000, ok);
        if (!ok) begin
            fail("no first lock");
            return;
        end
        @(negedge ref_clk);
        ref_run = 0;
        wait (ref_stop);
        for (int a = 0; a <= 6; a++) begin
            t = $realtime;
            apb_read(8'(a * 4), data);
            if ($realtime - t > 40.0) fail("read stalled");
            if (a == 4 && data[3:0] !== band) fail("CODES.BAND wrong with REF stopped");
        end
        apb_write(THRESH, 32'h0000_1041, error);
        apb_read(THRESH, data);
        if (error || data[15:0] != 16'h1041) fail("THRESH write with REF stopped");
        apb_write(THRESH, 32'h0000_0831, error);
        ref_run = 1;
        wait_lock(3000, ok);
        if (!ok) fail("no lock after REF returned");
    endtask

    task automatic case_pslverr();
        bit ok;
        bit error;
        logic [31:0] data;
        int presets_before;
        int bad[5] = '{15, 25, 0, 31, 255};
        start();
        wait_lock(2000, ok);
        if (!ok) begin
            fail("no first lock");
            return;
        end
        presets_before = presets;
        foreach (bad[i]) begin
            apb_write(DIV, bad[i], error);
            if (!error) fail($sformatf("no PSLVERR on DIV = %0d", bad[i]));
        end
        apb_read(DIV, data);
        if (data != 20) fail($sformatf("DIV reads %0d after rejected writes", data));
        wait_cycles(20);
        if (presets != presets_before || p != 4 || !lock) fail("rejected write changed the loop");
        apb(0, 8'h40, 0, data, error);
        if (!error) fail("no PSLVERR on an unmapped offset");
        apb_write(DIV, 16, error);
        if (error) fail("PSLVERR on DIV = 16");
        apb_write(DIV, 24, error);
        if (error) fail("PSLVERR on DIV = 24");
        apb_read(DIV, data);
        if (data != 24) fail("DIV = 24 not taken");
    endtask

    // Readout away from 32N with the pumps idle in CAL_FAIL, then in lock
    task automatic case_monitor();
        bit ok;
        bit error;
        bit set_seen;
        bit clear_seen;
        int count;
        real ratios[6] = '{0.96, 0.994, 1.0, 1.007, 1.05, 1.15};
        logic [31:0] freq;
        model.gain_scale = 0.0;
        start();
        while (!cal_fail && cycles < 3000) @(posedge ref_clk);
        if (!cal_fail) begin
            fail("no CAL_FAIL to park the loop");
            return;
        end
        set_seen = 0;
        clear_seen = 0;
        foreach (ratios[i]) begin
            model.update();
            model.freq_scale = model.freq_scale * ratios[i] * n_value * F_REF / model.frequency;
            $display("  ring at %.3f of 32N", ratios[i]);
            check_freq(n_value, count);
            check_freq(n_value, count);
            apb_read(FREQ, freq);
            if (freq[17]) set_seen = 1;
            else clear_seen = 1;
        end
        if (!set_seen || !clear_seen) fail("the sweep did not both set and clear OUT_OF_RANGE");

        // Flag set, then cleared by a good calibration
        if (!freq[17]) fail("OUT_OF_RANGE clear at 1.15 of 32N");
        model.gain_scale = 1.0;
        model.freq_scale = 1.0;
        lock_cycle = -1;
        bursts.delete();
        apb_write(CTRL, 32'h3, error);
        wait_lock(3000, ok);
        if (!ok) begin
            fail("no lock after RECAL");
            return;
        end
        check_locked_codes(n_value);
        apb_read(FREQ, freq);
        if (freq[17]) fail("OUT_OF_RANGE still set in lock");
    endtask

    // Too little gain at N = 24 clamps TRIM at 63, and a good gain clears the flag
    task automatic case_trim_clamped();
        bit ok;
        bit error;
        bit tie;
        int b;
        logic [31:0] status;
        nearest_band(n_value, b, tie);
        place_band(b, n_value, 1.003);
        model.gain_scale = model.gain_scale * 0.5e9 / band_slope(b);
        start();
        wait_lock(3000, ok);
        if (!ok) begin
            fail($sformatf("no lock with 0.5 GHz/V (cal_fail %0b)", cal_fail));
            return;
        end
        check_locked_codes(n_value);
        apb_read(STATUS, status);
        $display("  0.5 GHz/V at N = %0d: TRIM %0d, TRIM_CLAMPED %0b", n_value, trim, status[6]);
        if (trim != 63 || !status[6]) fail("TRIM not clamped at 63 with TRIM_CLAMPED");

        model.gain_scale = 1.0;
        lock_cycle = -1;
        bursts.delete();
        apb_write(CTRL, 32'h3, error);
        while (!preset && cycles < 5000) @(posedge ref_clk);
        wait_lock(3000, ok);
        if (!ok) begin
            fail("no lock after RECAL");
            return;
        end
        check_locked_codes(n_value);
        apb_read(STATUS, status);
        $display("  nominal gain: TRIM %0d, TRIM_CLAMPED %0b", trim, status[6]);
        if (status[6]) fail("TRIM_CLAMPED still set");
    endtask

    // A bus reset while locked at N = 22 with LOL set leaves the loop alone
    task automatic case_apb_reset();
        bit ok;
        bit error;
        bit dropped;
        int presets_before;
        logic [31:0] data;
        logic [31:0] status;
        start();
        wait_lock(2000, ok);
        apb_write(THRESH, 32'h0000_0A31, error);
        apb_write(DIV, 22, error);
        wait_cycles(20);
        wait_lock(3000, ok);
        if (!ok || p != 6) begin
            fail("no lock at N = 22");
            return;
        end
        wait_cycles(100);
        ref_delay = 2;
        wait_cycles(20);
        wait_lock(1000, ok);
        apb_read(STATUS, status);
        if (!ok || !status[1]) begin
            fail("no relock with LOL set after a 2 ns step");
            return;
        end
        wait_cycles(50);

        presets_before = presets;
        dropped = 0;
        fork
            begin
                repeat (300) begin
                    @(posedge ref_clk);
                    if (!lock) dropped = 1;
                end
            end
            begin
                @(posedge pclk);
                #2 presetn = 0;
                #30;
                // A write while the bus is in reset is not taken
                apb_write(DIV, 16, error);
                #30 presetn = 1;
            end
        join
        apb_read(DIV, data);
        if (data != 22) fail($sformatf("DIV reads %0d after a bus reset", data));
        apb_read(THRESH, data);
        if (data[15:0] != 16'h0A31) fail($sformatf("THRESH reads %h after a bus reset", data[15:0]));
        apb_read(CTRL, data);
        if (data[0] != 1) fail("CTRL.ENABLE cleared by a bus reset");
        apb_read(STATUS, status);
        $display("  bus reset at N = 22: P %0d, LOCK %0b, LOL %0b, STATUS %h", p, lock, lol, status);
        if (p != 6) fail($sformatf("P = %0d after a bus reset", p));
        if (presets != presets_before) fail("a bus reset restarted the loop");
        if (dropped || !lock || !status[0]) fail("LOCK dropped by a bus reset");
        if (!lol || !status[1]) fail("LOL cleared by a bus reset");
    endtask

    // Band steps in lock, each as the band moves and where LOCK returns
    localparam int DWELL  = 128;
    localparam int RELOCK = 512;
    // A step that costs LOCK counts from the step to LOCK's return, and one that
    // keeps LOCK for RELOCK cycles, or up to the next step, counts as 0. A LOCK
    // loss with no step, after the last step has been judged, or later than
    // RELOCK after it, is a stray loss.
    int step_cycles[$];
    int step_bands[$];
    int relock_cycles[$];
    bit step_lost[$];
    int stray_losses = 0;
    logic [3:0] band_seen = 0;
    bit lock_before = 0;

    always @(posedge ref_clk) begin
        if (rst_n && dut.track) begin
            int last;
            if (band != band_seen) begin
                last = step_cycles.size() - 1;
                if (last >= 0 && relock_cycles[last] < 0 && !step_lost[last] && lock_before)
                    relock_cycles[last] = 0;
                step_cycles.push_back(cycles);
                step_bands.push_back(band);
                relock_cycles.push_back(-1);
                step_lost.push_back(0);
            end
            last = step_cycles.size() - 1;
            if (lock_before && !lock) begin
                if (last < 0 || relock_cycles[last] >= 0 || cycles - step_cycles[last] > RELOCK) stray_losses++;
                else step_lost[last] = 1;
            end
            if (last >= 0 && relock_cycles[last] < 0 && lock) begin
                if (step_lost[last]) relock_cycles[last] = cycles - step_cycles[last];
                else if (cycles - step_cycles[last] >= RELOCK) relock_cycles[last] = 0;
            end
        end
        band_seen   = band;
        lock_before = lock;
    end

    task automatic clear_steps();
        step_cycles.delete();
        step_bands.delete();
        relock_cycles.delete();
        step_lost.delete();
        stray_losses = 0;
    endtask

    // Ring frequency ramped from its present scale to `to` over `count` cycles
    task automatic ramp(input real to, input int count);
        real from;
        from = model.freq_scale;
        for (int i = 1; i <= count; i++) begin
            @(posedge ref_clk);
            model.freq_scale = from + (to - from) * i / count;
        end
    endtask

    // Steps since `first`, all by one in direction `sign`, each with LOCK back inside RELOCK
    task automatic check_steps(input int first, input int sign, input string label, output int count);
        int worst;
        int last;
        count = 0;
        worst = 0;
        last  = -1;
        for (int i = first; i < step_cycles.size(); i++) begin
            int previous;
            previous = i == 0 ? -1 : step_bands[i - 1];
            count++;
            if (previous >= 0 && step_bands[i] - previous != sign)
                fail($sformatf("%s: band %0d to %0d", label, previous, step_bands[i]));
            if (relock_cycles[i] < 0)
                fail($sformatf("%s: no LOCK after the step to band %0d", label, step_bands[i]));
            else if (relock_cycles[i] > RELOCK)
                fail($sformatf("%s: LOCK back %0d cycles after the step to band %0d", label, relock_cycles[i],
                               step_bands[i]));
            if (relock_cycles[i] > worst) worst = relock_cycles[i];
            if (last >= 0 && step_cycles[i] - last < DWELL)
                fail($sformatf("%s: steps %0d cycles apart", label, step_cycles[i] - last));
            last = step_cycles[i];
        end
        $display("  band step %s: %0d steps to band %0d, LOCK back within %0d reference cycles",
                 label, count, band, worst);
    endtask

    // The ring drifts 20% one way with the codes kept, holds, then drifts back
    task automatic case_drift(input real scale);
        bit ok;
        int first;
        int count_out;
        int count_back;
        int start_band;
        int presets_before;
        bit lost;
        logic [31:0] status;
        start();
        wait_lock(2000, ok);
        if (!ok) begin
            fail("no first lock");
            return;
        end
        wait_cycles(100);
        start_band = band;
        presets_before = presets;
        clear_steps();
        step_bands.push_back(start_band);
        step_cycles.push_back(cycles);
        relock_cycles.push_back(0);
        step_lost.push_back(0);

        // 20% over 16 us, then held
        ramp(model.freq_scale * scale, 4000);
        wait_cycles(1000);
        check_steps(1, scale < 1.0 ? 1 : -1, scale < 1.0 ? "ring slowing" : "ring speeding", count_out);
        if (count_out == 0) fail("no band step over the drift");
        first = step_cycles.size();
        wait_cycles(1000);
        if (step_cycles.size() != first) fail("band stepped with the drift held");
        apb_read(STATUS, status);
        if (status[15:12] != count_out) fail($sformatf("STATUS.BAND_STEPS %0d after %0d steps", status[15:12], count_out));
        if (status[7]) fail("BAND_LIMIT set inside the band range");

        // Back to where it started
        ramp(model.freq_scale / scale, 4000);
        wait_cycles(1000);
        check_steps(first, scale < 1.0 ? -1 : 1, "drifting back", count_back);
        if (count_back == 0) fail("no band step on the way back");
        if (band > start_band + 1 || band + 1 < start_band)
            fail($sformatf("band %0d after the drift back, started at %0d", band, start_band));
        if (!lock) fail("LOCK clear at the end");
        if (presets != presets_before) fail("recalibration during the drift");

        // A step that cost LOCK sets LOL, STEPPED tells why, and no loss comes from elsewhere
        lost = 0;
        foreach (step_lost[i]) lost |= step_lost[i];
        apb_read(STATUS, status);
        $display("  band step flags: LOCK lost on a step %0b, LOL %0b, STEPPED %0b, stray losses %0d",
                 lost, status[1], status[16], stray_losses);
        if (stray_losses != 0) fail($sformatf("%0d LOCK losses away from a band step", stray_losses));
        if (status[1] != lost) fail($sformatf("LOL %0b where a step lost LOCK %0b", status[1], lost));
        if (!status[16]) fail("STATUS.STEPPED clear after band steps");
    endtask

    // Window flag held for less than the dwell, then for longer
    task automatic case_window_pulse();
        bit ok;
        int held_band;
        logic [31:0] status;
        start();
        wait_lock(2000, ok);
        if (!ok) begin
            fail("no first lock");
            return;
        end
        wait_cycles(100);
        held_band = band;
        clear_steps();

        force vctrl_high = 1'b1;
        wait_cycles(DWELL - 8);
        release vctrl_high;
        wait_cycles(400);
        if (band != held_band || step_cycles.size() != 0)
            fail($sformatf("a flag of %0d cycles moved the band", DWELL - 8));

        force vctrl_low = 1'b1;
        wait_cycles(DWELL + 20);
        release vctrl_low;
        wait_cycles(RELOCK);
        ok = step_cycles.size() == 1 && relock_cycles[0] >= 0;
        $display("  flag held %0d cycles: band %0d to %0d, LOCK back after %0d cycles", DWELL + 20, held_band, band,
                 ok ? relock_cycles[0] : -1);
        if (band != held_band - 1) fail($sformatf("band %0d, expected %0d", band, held_band - 1));
        if (!ok || !lock) fail("no LOCK after the step");
        wait_cycles(300);
        apb_read(STATUS, status);
        if (status[15:12] != 1) fail($sformatf("STATUS.BAND_STEPS %0d after one step", status[15:12]));
        if (!status[16]) fail("STATUS.STEPPED clear after a step");
        if (ok && status[1] != step_lost[0]) fail($sformatf("LOL %0b where the step lost LOCK %0b", status[1], step_lost[0]));
    endtask

    // A step due at band 15 or band 0 sets BAND_LIMIT and never wraps
    task automatic case_band_limit(input int edge_band);
        bit ok;
        logic [31:0] status;
        start();
        wait_lock(2000, ok);
        if (!ok || band != edge_band) begin
            fail($sformatf("no lock on band %0d (band %0d)", edge_band, band));
            return;
        end
        wait_cycles(100);
        if (edge_band == 15) force vctrl_high = 1'b1;
        else force vctrl_low = 1'b1;
        wait_cycles(3 * DWELL);
        release vctrl_high;
        release vctrl_low;
        wait_cycles(20);
        apb_read(STATUS, status);
        $display("  flag held at band %0d: band %0d, BAND_LIMIT %0b, BAND_STEPS %0d", edge_band, band, status[7],
                 status[15:12]);
        if (band != edge_band) fail("band wrapped");
        if (!status[7]) fail("BAND_LIMIT clear");
        if (status[15:12] != 0) fail("BAND_STEPS counted a step at the limit");
        if (status[16]) fail("STATUS.STEPPED set with no step");
        if (!lock) fail("LOCK lost");
    endtask

    // FORCE.NO_STEP keeps the band with the flag held
    task automatic case_no_step();
        bit ok;
        bit error;
        int held_band;
        start();
        wait_lock(2000, ok);
        if (!ok) begin
            fail("no first lock");
            return;
        end
        apb_write(FORCE, 32'h8, error);
        wait_cycles(20);
        held_band = band;
        force vctrl_high = 1'b1;
        wait_cycles(3 * DWELL);
        release vctrl_high;
        if (band != held_band) fail("band stepped with NO_STEP set");
    endtask

    // Two steps onto bands scaled to the same frequency at the present VCTRL keep
    // PHOK, so LOCK holds through both. The second comes as soon as the logic
    // allows, well inside RELOCK, and the step monitor must judge the first one
    // held by itself. STEPPED records the steps until written.
    task automatic case_step_held();
        bit ok;
        bit error;
        bit dropped;
        int held_band;
        int count;
        int step_at[2];
        int settled_at[2];
        int found;
        logic [31:0] status;
        start();
        wait_lock(2000, ok);
        if (!ok) begin
            fail("no first lock");
            return;
        end
        wait_cycles(100);
        held_band = band;
        if (held_band > 13) begin
            fail($sformatf("locked on band %0d, not two bands below the top", held_band));
            return;
        end
        for (int b = held_band + 1; b <= held_band + 2; b++)
            model.band_scale[b] = model.band_scale[held_band] * model.table_frequency(held_band, model.vctrl)
                                / model.table_frequency(b, model.vctrl);
        apb_read(STATUS, status);
        if (status[16] || status[1]) fail($sformatf("STATUS %h before the step", status));
        clear_steps();

        dropped = 0;
        found = 0;
        step_at = '{-1, -1};
        settled_at = '{-1, -1};
        force vctrl_high = 1'b1;
        for (int i = 0; i < 2 * DWELL + RELOCK + 600; i++) begin
            @(posedge ref_clk);
            if (!lock) dropped = 1;
            if (found < 2 && band != held_band + found) begin
                step_at[found] = cycles;
                found++;
                if (found == 2) release vctrl_high;
            end
            for (int k = 0; k < found; k++)
                if (settled_at[k] < 0 && !dut.relocking) settled_at[k] = cycles;
        end
        release vctrl_high;
        apb_read(STATUS, status);
        $display("  band step held: band %0d to %0d, steps %0d cycles apart, LOCK dropped %0b, relock hold-off ended %0d and %0d cycles after the steps, STATUS %h",
                 held_band, band, step_at[1] - step_at[0], dropped, settled_at[0] - step_at[0],
                 settled_at[1] - step_at[1], status);
        if (band != held_band + 2) fail($sformatf("band %0d, expected %0d", band, held_band + 2));
        if (found == 2 && step_at[1] - step_at[0] >= RELOCK)
            fail($sformatf("second step %0d cycles after the first, not inside RELOCK", step_at[1] - step_at[0]));
        if (dropped) fail("LOCK cleared by a step that kept PHOK");
        if (lol || status[1]) fail("LOL set by a step that kept PHOK");
        if (!status[16]) fail("STATUS.STEPPED clear after the steps");
        if (status[15:12] != 2) fail($sformatf("STATUS.BAND_STEPS %0d after two steps", status[15:12]));

        // The hold-off needs a full PHOK run counted from the step, so it can end neither at once
        // nor much later
        for (int k = 0; k < 2; k++)
            if (settled_at[k] < 0 || settled_at[k] - step_at[k] < LOCK_RUN || settled_at[k] - step_at[k] > LOCK_RUN + 4)
                fail($sformatf("relock hold-off after step %0d ended %0d cycles after it, not one PHOK run", k + 1,
                               settled_at[k] - step_at[k]));

        // Each step held by itself, the first up to the second
        check_steps(0, 1, "held", count);
        if (count != 2) fail($sformatf("step monitor saw %0d steps, expected 2", count));
        foreach (relock_cycles[i])
            if (relock_cycles[i] != 0) fail($sformatf("step monitor gave step %0d a relock of %0d cycles", i + 1,
                                                      relock_cycles[i]));
        if (stray_losses != 0) fail($sformatf("%0d LOCK losses away from a band step", stray_losses));

        // STEPPED clears by writing 1 and stays set through a write of 0
        apb_write(STATUS, 32'h0, error);
        wait_cycles(8);
        apb_read(STATUS, status);
        if (!status[16]) fail("STATUS.STEPPED cleared by a write of 0");
        apb_write(STATUS, 32'h1_0000, error);
        wait_cycles(8);
        apb_read(STATUS, status);
        if (status[16]) fail("STATUS.STEPPED not cleared by a write of 1");
        if (!lock) fail("LOCK lost by the write");
    endtask

    // THRESH writes whose recalibration tolerance is not above LOCK_TOL + 1 get
    // PSLVERR and leave the register and the loop alone
    task automatic case_pslverr_thresh();
        bit ok;
        bit error;
        bit dropped;
        logic [31:0] data;
        int presets_before;
        int bad[6] = '{32'h0801, 32'h0800, 32'h0811, 32'h0821, 32'h08FE, 32'h08FF};
        int good[3] = '{32'h0A42, 32'h10F1, 32'h0831};
        start();
        wait_lock(2000, ok);
        if (!ok) begin
            fail("no first lock");
            return;
        end
        presets_before = presets;
        dropped = 0;
        fork
            begin
                foreach (bad[i]) begin
                    apb_write(THRESH, bad[i], error);
                    if (!error) fail($sformatf("no PSLVERR on THRESH = %h", bad[i]));
                    apb_read(THRESH, data);
                    if (data[15:0] != 16'h0831) fail($sformatf("THRESH reads %h after a rejected write of %h", data[15:0], bad[i]));
                end
            end
            begin
                repeat (600) begin
                    @(posedge ref_clk);
                    if (!lock) dropped = 1;
                end
            end
        join
        if (presets != presets_before) fail("a rejected THRESH write started a recalibration");
        if (dropped) fail("LOCK dropped after rejected THRESH writes");

        foreach (good[i]) begin
            apb_write(THRESH, good[i], error);
            if (error) fail($sformatf("PSLVERR on THRESH = %h", good[i]));
            apb_read(THRESH, data);
            if (data[15:0] != good[i]) fail($sformatf("THRESH reads %h after a write of %h", data[15:0], good[i]));
        end
        wait_cycles(300);
        if (presets != presets_before || !lock) fail("an accepted THRESH write disturbed the loop");
        $display("  THRESH: %0d writes rejected, %0d taken, LOCK %0b, %0d recalibrations", 6, 3, lock,
                 presets - presets_before);
    endtask

    // The ring pushed 3% off with the main pump off and PHOK forced: the first
    // window outside tolerance clears LOCK and sets LOL, with NO_RECAL set and
    // with it clear, where a recalibration follows. The window running at the
    // push may read too little of it, so the next one must.
    task automatic offset_with_phok(output int dropped_after, output bit lol_at_drop);
        int from;
        real scale;
        scale = model.freq_scale;
        model.phok_forced = 1;
        model.phok_value  = 1;
        model.pump_scale  = 0.0;
        model.freq_scale  = scale * 1.03;
        from = cycles;
        dropped_after = -1;
        lol_at_drop = 0;
        while (cycles < from + 300 && dropped_after < 0) begin
            @(posedge ref_clk);
            if (!lock) begin
                dropped_after = cycles - from;
                #0.1;
                lol_at_drop = lol;
            end
        end
    endtask

    task automatic case_lock_window();
        bit ok;
        bit error;
        bit relocked;
        int dropped_after;
        bit lol_at_drop;
        int presets_before;
        real scale;
        logic [31:0] status;
        start();
        wait_lock(2000, ok);
        if (!ok) begin
            fail("no first lock");
            return;
        end
        wait_cycles(100);
        scale = model.freq_scale;

        // With NO_RECAL
        apb_write(FORCE, 32'h4, error);
        wait_cycles(10);
        presets_before = presets;
        offset_with_phok(dropped_after, lol_at_drop);
        $display("  3%% off with PHOK met and NO_RECAL: LOCK cleared after %0d cycles, LOL %0b", dropped_after, lol_at_drop);
        if (dropped_after < 0 || dropped_after > 2 * 64 + 4) fail("LOCK held through a window outside tolerance");
        if (!lol_at_drop) fail("LOL not set by a window outside tolerance");
        relocked = 0;
        repeat (500) begin
            @(posedge ref_clk);
            if (lock) relocked = 1;
        end
        if (relocked) fail("LOCK set again with the windows outside tolerance");
        if (presets != presets_before) fail("recalibration with NO_RECAL set");

        // Back on frequency, LOL cleared, NO_RECAL off, and the same again
        model.freq_scale  = scale;
        model.pump_scale  = 1.0;
        model.phok_forced = 0;
        wait_lock(1000, ok);
        if (!ok) begin
            fail("no lock back on frequency");
            return;
        end
        apb_write(FORCE, 32'h0, error);
        apb_write(STATUS, 32'h2, error);
        wait_cycles(100);
        if (lol) fail("LOL not cleared");
        presets_before = presets;
        offset_with_phok(dropped_after, lol_at_drop);
        $display("  3%% off with PHOK met: LOCK cleared after %0d cycles, LOL %0b, PRESET %0b", dropped_after,
                 lol_at_drop, preset);
        if (dropped_after < 0 || dropped_after > 2 * 64 + 4) fail("LOCK held through a window outside tolerance");
        if (!lol_at_drop) fail("LOL not set by a window outside tolerance");
        while (!preset && cycles < 20000) @(posedge ref_clk);
        model.freq_scale  = scale;
        model.pump_scale  = 1.0;
        model.phok_forced = 0;
        if (presets == presets_before) fail("no recalibration with the windows outside tolerance");
        wait_lock(3000, ok);
        if (!ok) fail("no lock after the recalibration");
    endtask

    // Both window flags high is not quiet: after a step up, both high for two
    // dwells and then vctrl_low alone must not step back; both low for a dwell
    // then re-arms the step down
    task automatic case_step_both_flags();
        bit ok;
        int held_band;
        start();
        wait_lock(2000, ok);
        if (!ok) begin
            fail("no first lock");
            return;
        end
        wait_cycles(100);
        held_band = band;
        force vctrl_low = 1'b0;
        force vctrl_high = 1'b1;
        while (band == held_band && cycles < 4000) @(posedge ref_clk);
        force vctrl_high = 1'b0;
        if (band != held_band + 1) begin
            fail($sformatf("band %0d after the flag, expected %0d", band, held_band + 1));
            return;
        end
        wait_cycles(10);
        while ((!lock || dut.relocking) && cycles < 6000) @(posedge ref_clk);
        if (!lock) begin
            fail("no LOCK after the step up");
            return;
        end

        force vctrl_high = 1'b1;
        force vctrl_low  = 1'b1;
        wait_cycles(2 * DWELL);
        force vctrl_high = 1'b0;
        wait_cycles(3 * DWELL);
        $display("  both flags for %0d cycles, then vctrl_low for %0d: band %0d, started %0d", 2 * DWELL, 3 * DWELL,
                 band, held_band);
        if (band != held_band + 1) fail("both flags high counted as quiet and re-armed the step back");
        if (!lock) fail("LOCK lost with the flags forced");

        force vctrl_low = 1'b0;
        wait_cycles(DWELL + 10);
        force vctrl_low = 1'b1;
        wait_cycles(DWELL + 20);
        release vctrl_low;
        release vctrl_high;
        $display("  quiet for %0d cycles, then vctrl_low: band %0d", DWELL + 10, band);
        if (band != held_band) fail("no step back after a quiet dwell");
    endtask

    // Run one case
    initial begin
        if (!$value$plusargs("case=%s", case_name)) case_name = "cold_n20";
        n_value = DIV_RESET;
        fork
            begin
                // band 0 above the target, 2.5% down
                if (case_name == "cold_n16_band0") begin
                    place_band(0, n_value, 1.025);
                    case_cold(0);
                end
                else if (case_name == "cold_n20") begin
                    int b;
                    bit tie;
                    nearest_band(n_value, b, tie);
                    case_cold(tie ? -1 : b);
                end
                else if (case_name == "cold_n20_curved")
                    case_gain_shift();
                // 10% steps and 7% reach, the target 2% under band 8: band 7 can't reach it
                else if (case_name == "cold_n16_band_top" || case_name == "cold_n20_band_top"
                         || case_name == "cold_n24_band_top") begin
                    real slope;
                    model.freq_scale = 1.0;
                    for (int b = 0; b < 16; b++)
                        model.band_scale[b] = 1.02 * n_value * F_REF * (1.10 ** (b - 8))
                                            / model.table_frequency(b, model.vmid);
                    slope = band_slope(8);
                    model.gain_scale = model.gain_scale * 0.35 * mid_frequency(8) / slope;
                    case_cold(8);
                end
                // band 15 reads 187 against 192 at mid control
                else if (case_name == "cold_n24_band15") begin
                    place_band(15, n_value, 187.0 / 192.0);
                    case_cold(15);
                end
                // band 15 at mid control 20% under the target, and short of it at the top rail
                else if (case_name == "cal_fail_reach") begin
                    real scale;
                    place_band(15, n_value, 0.8);
                    scale = 0.95 * n_value * F_REF / model.table_frequency(15, 2.0 * model.vmid);
                    if (scale < model.freq_scale) model.freq_scale = scale;
                    case_cal_fail(15, 5);
                end
                // band 0 at mid control 35% over the target, and above it at the bottom rail
                else if (case_name == "cal_fail_band0") begin
                    real bottom;
                    place_band(0, n_value, 1.35);
                    bottom = model.table_frequency(0, 0.0);
                    if (bottom > 0.0 && 1.05 * n_value * F_REF / bottom > model.freq_scale)
                        model.freq_scale = 1.05 * n_value * F_REF / bottom;
                    case_cal_fail(0, 4);
                end
                else if (case_name == "cal_fail_no_gain") begin
                    model.gain_scale = 0.0;
                    case_cal_fail(-1, 2);
                end
                else if (case_name == "force_band")
                    case_force_band();
                else if (case_name == "search_within_one")
                    case_within_one();
                else if (case_name == "relock_2ns" || case_name == "relock_2ns_n24")
                    case_relock();
                else if (case_name == "enable_off")
                    case_enable_off();
                else if (case_name == "stuck_off")
                    case_stuck_off();
                else if (case_name == "ref_stop")
                    case_ref_stop();
                else if (case_name == "ref_absent")
                    case_ref_absent();
                else if (case_name == "ratio_change")
                    case_ratio_change();
                else if (case_name == "lock_run")
                    case_lock_run();
                else if (case_name == "apb_ref_stopped")
                    case_apb_ref_stopped();
                else if (case_name == "pslverr_div")
                    case_pslverr();
                else if (case_name == "monitor_away")
                    case_monitor();
                else if (case_name == "trim_clamped")
                    case_trim_clamped();
                else if (case_name == "apb_reset")
                    case_apb_reset();
                else if (case_name == "drift_slow")
                    case_drift(0.8);
                else if (case_name == "drift_fast")
                    case_drift(1.2);
                else if (case_name == "window_pulse")
                    case_window_pulse();
                else if (case_name == "band_limit_top") begin
                    place_band(15, n_value, 187.0 / 192.0);
                    case_band_limit(15);
                end
                else if (case_name == "band_limit_bottom") begin
                    place_band(0, n_value, 1.025);
                    case_band_limit(0);
                end
                else if (case_name == "no_step")
                    case_no_step();
                else if (case_name == "step_held")
                    case_step_held();
                else if (case_name == "pslverr_thresh")
                    case_pslverr_thresh();
                else if (case_name == "lock_window")
                    case_lock_window();
                else if (case_name == "step_both_flags")
                    case_step_both_flags();
                else
                    fail({"unknown case ", case_name});
            end
            begin
                // the drift cases run about 40 us of loop time
                #(case_name.substr(0, 4) == "drift" ? 80000 : 40000);
                fail("time-out");
            end
        join_any
        disable fork;
        if (errors == 0)
            $display("CASE %s PASS", case_name);
        else
            $display("CASE %s FAIL (%0d errors)", case_name, errors);
        $finish;
    end

endmodule
