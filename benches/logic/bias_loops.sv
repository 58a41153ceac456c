// bias_loops: behavioural model of the three bias loops that ridgeband_cal searches (the architecture,
// Logic: ridgeband_cal), for the logic bench. Not product: it stands in for the DAC, replica and StrongARM.
//
// Stage k (0..2 for stages 1..3):
//   current  I_k = base[k] + lsb[k] * (code_k + half_k / 2)     5-bit binary DAC plus the half-LSB cell
//            base[k] is the stage's offset (current at code 0), lsb[k] its LSB with its gain error;
//            the harness draws both from fixed seeds and sets target[k].
//   comparator: clocked by clkc's rising edge; after T_EVAL it latches dec = (I_k > target[k]), the
//            logic's cmp[k] = 1 "current above target". The decision belongs to the code present at that
//            rising edge, and is valid only if
//              - bias_en has been high for W + S clock periods (wake-up wait, then one settling wait),
//              - code_k and half_k have been still for S clock periods (each change settles in S cycles:
//                the design review, R2),
//              - the half cell is off (it turns on only after the last decision),
//            and only until code_k, half_k or bias_en change again, or clkc rises again.
//            At any other time cmp[k] is junk from a seeded generator that changes on every falling clk
//            edge, so a logic that reads the comparator at the wrong time reads noise; `valid` tells the
//            harness when the output is meaningful. Clocking the comparator before the waits is a failure.

`timescale 1ns / 1ps

module bias_loops #(
  parameter int unsigned W         = 8,     // wake-up wait of the logic, cycles
  parameter int unsigned S         = 3,     // settling wait of the logic, cycles
  parameter real         T_CLK     = 25.0,  // clk period, ns (40 MHz)
  parameter real         T_EVAL    = 2.0,   // clkc rising to the latched decision, ns
  parameter int unsigned JUNK_SEED = 1,
  parameter string       NAME      = "loops"
) (
  input  logic       clk,
  input  logic       bias_en,
  input  logic       clkc,
  input  logic [4:0] code1,
  input  logic [4:0] code2,
  input  logic [4:0] code3,
  input  logic [2:0] half,
  output logic [2:0] cmp
);
  import logic_tb_pkg::*;

  // Stage parameters, in units of the nominal LSB; written by the harness before each enable.
  real base   [3];
  real lsb    [3];
  real target [3];

  logic [2:0]  valid = 3'b000;   // the latched decision belongs to the present code
  logic [2:0]  dec   = 3'b000;   // the latched decision
  logic [2:0]  junk  = 3'b000;   // what the output shows when no decision is valid
  int unsigned js    = JUNK_SEED;

  assign cmp = (valid & dec) | (~valid & junk);

  always @(negedge clk) begin
    js   = xs32(js);
    junk = js[2:0];
  end

  // clkc delayed by the evaluation time: the decision latches on its rising edge.
  logic clkc_d = 1'b0;
  always @(clkc) clkc_d <= #(T_EVAL) clkc;

  // One process owns the model's state: it sees every change of the inputs in time order.
  realtime    t_bias = 0.0;
  realtime    t_chg  [3] = '{0.0, 0.0, 0.0};
  logic       last_bias = 1'b0, last_clkc = 1'b0, last_clkc_d = 1'b0;
  logic [4:0] last_code [3] = '{5'd0, 5'd0, 5'd0};
  logic [2:0] last_half = 3'b000;
  logic [2:0] pend = 3'b000;     // evaluating, and each waited as it must

  always @(bias_en, code1, code2, code3, half, clkc, clkc_d) begin
    realtime    now;
    logic [4:0] code [3];
    now     = $realtime;
    code[0] = code1;
    code[1] = code2;
    code[2] = code3;
    if (bias_en !== last_bias) begin
      t_bias = now;
      valid  = 3'b000;
      pend   = 3'b000;
    end
    for (int k = 0; k < 3; k++) begin
      if (code[k] !== last_code[k] || half[k] !== last_half[k]) begin
        t_chg[k] = now;
        valid[k] = 1'b0;
        pend[k]  = 1'b0;
      end
    end
    if (clkc === 1'b1 && last_clkc !== 1'b1) begin
      valid = 3'b000;
      for (int k = 0; k < 3; k++) begin
        pend[k] = 1'b1;
        if (bias_en !== 1'b1) begin
          fail(NAME, $sformatf("stage %0d: clkc rose with bias_en low", k + 1));
          pend[k] = 1'b0;
        end else if (now - t_bias < real'(W + S) * T_CLK - 1.0) begin
          fail(NAME, $sformatf("stage %0d: clkc rose %0.1f ns after bias_en, before the wake-up and settling waits (%0.1f ns)",
                               k + 1, now - t_bias, real'(W + S) * T_CLK));
          pend[k] = 1'b0;
        end else if (now - t_chg[k] < real'(S) * T_CLK - 1.0) begin
          fail(NAME, $sformatf("stage %0d: clkc rose %0.1f ns after the code changed, before the settling wait (%0.1f ns)",
                               k + 1, now - t_chg[k], real'(S) * T_CLK));
          pend[k] = 1'b0;
        end
        if (half[k] !== 1'b0) begin
          fail(NAME, $sformatf("stage %0d: clkc rose with the half cell on (it turns on only after the last decision)", k + 1));
          pend[k] = 1'b0;
        end
      end
    end
    if (clkc_d === 1'b1 && last_clkc_d !== 1'b1) begin
      for (int k = 0; k < 3; k++) begin
        if (pend[k]) begin
          dec[k]   = (stage_current(base[k], lsb[k], code[k], half[k]) > target[k]);
          valid[k] = 1'b1;
          pend[k]  = 1'b0;
        end
      end
    end
    last_bias   = bias_en;
    last_code   = code;
    last_half   = half;
    last_clkc   = clkc;
    last_clkc_d = clkc_d;
  end

endmodule
