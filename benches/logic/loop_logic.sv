`timescale 1ns/1ps
// Loop-bench logic: the product's control logic, clocked by the phase-domain ring's CLK8 and
// started from a forced band at reset (FORCE register reset value) so that acquisition begins at once.
module loop_logic #(
  parameter int START_BAND = 0,
  parameter int RATIO = 20
) (
  input  logic       ref_clk,
  input  logic       clk8,
  input  logic       phok,
  input  logic       vctrl_high,
  input  logic       vctrl_low,
  input  logic       rst_n,
  output logic [3:0] band,
  output logic [5:0] trim,
  output logic       up2,
  output logic       dn2,
  output logic       pfd_en,
  output logic       preset,
  output logic       div_rst,
  output logic       bias_en,
  output logic       lock,
  output logic       cal_fail
);
  localparam logic [13:0] FORCE_BAND = {6'd0, 4'(START_BAND), 3'b000, 1'b1};

  // idle system bus
  logic pclk = 1'b0;
  always #10 pclk = ~pclk;

  logic [3:0] p;
  logic [31:0] prdata;
  logic pready, pslverr, lol, ref_stop;

  pll_ctrl #(.DIV_RESET(5'(RATIO)), .FORCE_RESET(FORCE_BAND)) ctrl (
    .ref_clk(ref_clk), .clk8(clk8), .pclk(pclk), .rst_n(rst_n), .presetn(rst_n),
    .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(8'd0), .pwdata(32'd0),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .phok(phok), .vctrl_high(vctrl_high), .vctrl_low(vctrl_low), .band(band), .trim(trim), .p(p), .up2(up2), .dn2(dn2), .pfd_en(pfd_en),
    .preset(preset), .div_rst(div_rst), .bias_en(bias_en),
    .lock(lock), .lol(lol), .cal_fail(cal_fail), .ref_stop(ref_stop)
  );
endmodule
