`timescale 1ns/1ps

// Reset test: every output known, with and without clocks, and reset values
module tb_reset;

    logic        ref_clk = 0;
    logic        clk8    = 0;
    logic        pclk    = 0;
    logic        rst_n;
    logic        presetn;
    logic        psel    = 0;
    logic        penable = 0;
    logic        pwrite  = 0;
    logic [7:0]  paddr   = 0;
    logic [31:0] pwdata  = 0;
    logic        phok    = 0;
    logic        vctrl_high = 0;
    logic        vctrl_low  = 0;
    wire  [31:0] prdata;
    wire         pready;
    wire         pslverr;
    wire  [3:0]  band;
    wire  [5:0]  trim;
    wire  [3:0]  p;
    wire         up2;
    wire         dn2;
    wire         pfd_en;
    wire         preset;
    wire         div_rst;
    wire         bias_en;
    wire         lock;
    wire         lol;
    wire         cal_fail;
    wire         ref_stop;

    pll_ctrl dut (
        .ref_clk(ref_clk), .clk8(clk8), .pclk(pclk), .rst_n(rst_n), .presetn(presetn),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .phok(phok), .vctrl_high(vctrl_high), .vctrl_low(vctrl_low), .band(band), .trim(trim), .p(p), .up2(up2), .dn2(dn2), .pfd_en(pfd_en),
        .preset(preset), .div_rst(div_rst), .bias_en(bias_en),
        .lock(lock), .lol(lol), .cal_fail(cal_fail), .ref_stop(ref_stop)
    );

    wire [68:0] outputs = {band, trim, p, up2, dn2, pfd_en, preset, div_rst, bias_en,
                           lock, lol, cal_fail, ref_stop, pready, pslverr, prdata};

    // Values held in reset, 0 where a field is not listed
    wire [68:0] reset_values = {4'd8, 6'd17, 4'd4, 1'b0, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0,
                                1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 32'd0};

    int unknowns = 0;
    int wrong = 0;
    bit clocks = 0;

    task automatic check(input string when, input bit values);
        if ((^outputs) === 1'bx) begin
            unknowns++;
            $display("  unknown output %s: %b", when, outputs);
        end
        if (values && outputs !== reset_values) begin
            wrong++;
            $display("  reset values %s: %b, expected %b", when, outputs, reset_values);
        end
    endtask

    always #2     if (clocks) ref_clk = ~ref_clk;
    always #0.8   if (clocks) clk8    = ~clk8;
    always #5     if (clocks) pclk    = ~pclk;

    // Once running, known at every edge
    bit watch = 0;
    always @(posedge pclk or posedge ref_clk or posedge clk8)
        if (watch) check("while running", 0);

    initial begin
        // Power-up: reset falls from unknown with every clock stopped
        #1;
        rst_n   = 0;
        presetn = 0;
        #1;
        check("in reset without clocks", 1);

        // Clocks in reset
        clocks = 1;
        #200;
        check("in reset with clocks", 1);

        // Release and run; the stand-in PHOK and window flags toggle
        watch = 1;
        rst_n   = 1;
        presetn = 1;
        repeat (500) begin
            @(negedge ref_clk);
            phok       = $urandom_range(0, 1);
            vctrl_high = $urandom_range(0, 1);
            vctrl_low  = $urandom_range(0, 1);
        end

        // Register traffic
        @(posedge pclk) #1;
        psel = 1; pwrite = 1; paddr = 8'h04; pwdata = 32'd22;
        @(posedge pclk) #1 penable = 1;
        @(posedge pclk) #1;
        psel = 1; penable = 0; pwrite = 0; paddr = 8'h0C;
        @(posedge pclk) #1 penable = 1;
        @(posedge pclk) #1;
        psel = 0; penable = 0;
        #3000;

        // Asynchronous reset in the middle of operation
        watch = 0;
        #0.3;
        rst_n = 0;
        #0.5;
        check("just after reset mid-run", 0);
        #200;
        presetn = 0;
        #20;
        check("in reset after running", 1);

        // Clocks stop while reset holds
        clocks = 0;
        #100;
        check("in reset, clocks stopped", 1);

        $display("  %0d unknown outputs, %0d wrong reset values", unknowns, wrong);
        if (unknowns == 0 && wrong == 0)
            $display("CASE reset_unknowns PASS");
        else
            $display("CASE reset_unknowns FAIL");
        $finish;
    end

endmodule
