// reset_test: the reset test of the calibration logic (ridgeband_cal) in Icarus Verilog
// (iverilog -g2012, vvp), where every flop starts X. Not product.
//
// One instance for each scenario, so that each starts from X; rst_n is asserted with en and cmp in
// different states while the clock runs (one scenario: the clock X, then stopped, during reset):
//   0  en 1, cmp X                         5  en 1, cmp X; clk X, then held low, then running
//   1  en 0, cmp X                         6  en toggling, cmp toggling, during reset
//   2  en X, cmp X (inputs not yet driven) 7  rst_n high 4 cycles first (en 1, cmp X), then asserted
//   3  en 1, cmp 101                       8  en Z, cmp Z (inputs floating)
//   4  rst_n X for 3 cycles, then asserted; en 1, cmp X
// Two counts of each instance's 21 output bits (code1..3, half, bias_en, clkc, done) that are X or Z:
//   after reset:    rst_n low for at least 6 clock edges, checked mid-cycle;
//   after release:  en driven low, rst_n released between edges, 6 more edges, checked mid-cycle
//                   (cmp left X or as it was).
// Prints each unknown output with its scenario, then `reset_unknowns = N`, the count over both checks.

`timescale 1ns / 1ps

module reset_test;

  localparam int N      = 9;      // scenarios
  localparam real T_CLK = 25.0;   // 40 MHz

  logic clk = 1'b0;
  always #(T_CLK / 2.0) clk = ~clk;

  logic [N-1:0]   rst_n;
  logic [N-1:0]   en;
  logic [3*N-1:0] cmp;
  logic [1:0]     ck5_mode = 2'd0;   // scenario 5's clock: 0 X, 1 held low, 2 running
  wire  [N-1:0]   ck;
  wire  [21*N-1:0] outs;

  for (genvar i = 0; i < N; i++) begin : g_dut
    if (i == 5) begin : g_ck
      assign ck[i] = (ck5_mode == 2'd0) ? 1'bx : (ck5_mode == 2'd1) ? 1'b0 : clk;
    end else begin : g_ck
      assign ck[i] = clk;
    end
    wire [4:0] code1, code2, code3;
    wire [2:0] half;
    wire       bias_en, clkc, done;
    ridgeband_cal u_dut (
      .clk     (ck[i]),
      .rst_n   (rst_n[i]),
      .en      (en[i]),
      .cmp     (cmp[3*i +: 3]),
      .code1   (code1),
      .code2   (code2),
      .code3   (code3),
      .half    (half),
      .bias_en (bias_en),
      .clkc    (clkc),
      .done    (done)
    );
    assign outs[21*i +: 21] = {done, clkc, bias_en, half, code3, code2, code1};
  end

  int unsigned unknowns = 0;
  int unsigned bits_checked = 0;

  function automatic string bit_name(int b);
    if (b < 5)   return $sformatf("code1[%0d]", b);
    if (b < 10)  return $sformatf("code2[%0d]", b - 5);
    if (b < 15)  return $sformatf("code3[%0d]", b - 10);
    if (b < 18)  return $sformatf("half[%0d]", b - 15);
    if (b == 18) return "bias_en";
    if (b == 19) return "clkc";
    return "done";
  endfunction

  task automatic count_unknowns(string when);
    logic [20:0] o;
    for (int i = 0; i < N; i++) begin
      o = outs[21*i +: 21];
      for (int b = 0; b < 21; b++) begin
        bits_checked++;
        if (o[b] !== 1'b0 && o[b] !== 1'b1) begin
          unknowns++;
          $display("UNKNOWN at %0.1f ns: scenario %0d %s: %s is %b", $realtime, i, when, bit_name(b), o[b]);
        end
      end
    end
  endtask

  // Wait for the n-th rising edge from now, then `off` ns.
  task automatic edges(int n, real off);
    repeat (n) @(posedge clk);
    #(off);
  endtask

  initial begin
    // t = 0: reset asserted at once in scenarios 0-3, 5, 6, 8.
    rst_n = '0;
    en    = '0;
    cmp   = 'x;
    rst_n[4] = 1'bx;
    rst_n[7] = 1'b1;
    en[0] = 1'b1;
    en[1] = 1'b0;
    en[2] = 1'bx;
    en[3] = 1'b1;  cmp[9 +: 3]  = 3'b101;
    en[4] = 1'b1;
    en[5] = 1'b1;
    en[6] = 1'b1;  cmp[18 +: 3] = 3'b111;
    en[7] = 1'b1;
    en[8] = 1'bz;  cmp[24 +: 3] = 3'bzzz;

    edges(2, 5.0);
    ck5_mode = 2'd1;                        // scenario 5: clock stopped low
    en[6] = 1'b0;  cmp[18 +: 3] = 3'b000;
    edges(1, 5.0);
    rst_n[4] = 1'b0;                        // after 3 cycles of X
    en[6] = 1'b1;  cmp[18 +: 3] = 3'b010;
    edges(1, 5.0);
    rst_n[7] = 1'b0;                        // after 4 cycles running from X
    en[6] = 1'b0;
    edges(2, 5.0);
    ck5_mode = 2'd2;                        // scenario 5: clock running
    en[6] = 1'b1;  cmp[18 +: 3] = 3'b101;
    edges(6, 5.0);
    count_unknowns("after reset");

    // Release with en low; cmp as it was.
    en = '0;
    edges(1, 10.0);
    rst_n = '1;
    edges(6, 5.0);
    count_unknowns("after release with en low");

    if (bits_checked != 2 * 21 * N) begin
      $display("reset test: %0d output bits checked, expected %0d", bits_checked, 2 * 21 * N);
      $finish;   // no summary line: the run fails
    end
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
