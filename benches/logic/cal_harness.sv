// cal_harness: ridgeband_cal with the model of its three bias loops, a schedule of enables and the checks
// of the logic bench (benches/logic/tb_ridgeband_cal.sv instantiates one harness for each set of waits).
//
// Edges are counted as the RTL header counts them: edge 1 is the first rising clk edge at which en and
// rst_n are both high (en and rst_n change here at least 2 ns away from any edge), B = 3.
// After edge n of an enable the logic must show:
//   bias_en = (n >= B); clkc = 1 on n = B+W+S + j*(S+2), j = 0..4, else 0; bit 4-j decided on the edge
//   two later; half = 111 from n = B+W+5*(S+2); done from n = B+W+5*(S+2)+F; codes 10000 from B, then the
//   decisions of a reference search that asks the model's settled currents (not the comparator).
// Checks (each failure counted once, printed with its time):
//   - every output against the reference after every edge, while enabled and while not;
//   - each decision: on the edge where a stage's code or half cell changes, the comparator's output
//     must have been valid for the code in place (the model's `valid`; otherwise the logic read junk);
//   - done rises on edge B+W+5*(S+2)+F; 5 clkc pulses in each search; no clkc pulse while done;
//   - at done, each stage's code is the model's ideal (nearest target with the half cell on) and, for
//     a target inside the DAC's reach, within half an LSB of the target;
//   - 1 ns after en or rst_n falls (no clock edge in between), every output is 0;
//   - no output changes between clock edges except by that asynchronous clear;
//   - the schedule's calibrations all reach done.
// The model checks its own timing (clkc before the waits, half cell on during a decision).

`timescale 1ns / 1ps

module cal_harness #(
  parameter int unsigned W    = 8,
  parameter int unsigned S    = 3,
  parameter int unsigned F    = 3,
  parameter int unsigned SEED = 1,
  parameter string       NAME = "W8 S3 F3"
) ();
  import logic_tb_pkg::*;

  localparam real T_CLK     = 25.0;                // 40 MHz, as in the benches of the whole circuit
  localparam int  B         = 3;                   // bias_en edge
  localparam int  STEP      = S + 2;               // one bit: S settling, clkc high, clkc low
  localparam int  P0        = B + W + S;           // clkc high for bit 4
  localparam int  H_EDGE    = B + W + 5 * STEP;    // bit 0 read, half cell on
  localparam int  DONE_EDGE = H_EDGE + F;          // done
  localparam int  HOLD      = 40;                  // edges held after done, comparator unclocked

  logic       clk = 1'b0, rst_n = 1'b0, en = 1'b0;
  logic [2:0] cmp;
  logic [4:0] code1, code2, code3;
  logic [2:0] half;
  logic       bias_en, clkc, done;

  ridgeband_cal #(.W(W), .S(S), .F(F)) u_dut (
    .clk, .rst_n, .en, .cmp, .code1, .code2, .code3, .half, .bias_en, .clkc, .done
  );

  bias_loops #(.W(W), .S(S), .T_CLK(T_CLK), .JUNK_SEED(SEED * 7 + 1), .NAME(NAME)) u_loops (
    .clk, .bias_en, .clkc, .code1, .code2, .code3, .half, .cmp
  );

  always #(T_CLK / 2.0) clk = ~clk;

  // ---- Checks ------------------------------------------------------------------------------------

  logic arst;
  assign arst = en & rst_n;

  int unsigned cals = 0, final_checks = 0, edge_checks = 0, read_checks = 0, clear_checks = 0;

  // Asynchronous clear: en or rst_n low clears every output at once, between clock edges.
  int unsigned clears  = 0;
  realtime     t_clear = -1.0;
  always @(negedge arst) begin
    t_clear = $realtime;
    clears++;
    #1.0;
    clear_checks++;
    if ({code1, code2, code3, half, bias_en, clkc, done} !== 21'd0)
      fail(NAME, $sformatf("1 ns after en & rst_n fell: code1 %b code2 %b code3 %b half %b bias_en %b clkc %b done %b, expected all 0",
                           code1, code2, code3, half, bias_en, clkc, done));
  end

  // Outputs move only on a clock edge or by the asynchronous clear.
  realtime t_edge = -1.0;
  always @(code1, code2, code3, half, bias_en, clkc, done) begin
    if ($realtime > 0.0 && $realtime != t_edge && $realtime != t_clear)
      fail(NAME, $sformatf("an output changed between clock edges: code1 %b code2 %b code3 %b half %b bias_en %b clkc %b done %b",
                           code1, code2, code3, half, bias_en, clkc, done));
  end

  function automatic logic pulse_edge(int n);
    for (int j = 0; j < 5; j++) if (n == P0 + j * STEP) return 1'b1;
    return 1'b0;
  endfunction

  // Reference search: the decision on edge P0 + 2 + j*STEP for bit 4-j, from the model's settled current.
  logic [4:0] exp_code [3];
  task automatic reference_step(int n);
    int b;
    logic above;
    if (n < B) begin
      for (int k = 0; k < 3; k++) exp_code[k] = 5'b00000;
    end else if (n == B) begin
      for (int k = 0; k < 3; k++) exp_code[k] = 5'b10000;
    end else if (n >= P0 + 2 && n <= H_EDGE && (n - (P0 + 2)) % STEP == 0) begin
      b = 4 - (n - (P0 + 2)) / STEP;
      for (int k = 0; k < 3; k++) begin
        above = stage_current(u_loops.base[k], u_loops.lsb[k], exp_code[k], 1'b0) > u_loops.target[k];
        exp_code[k][b] = ~above;
        if (b > 0) exp_code[k][b - 1] = 1'b1;
      end
    end
  endtask

  task automatic check_bits(int n, string what, logic [4:0] got, logic [4:0] expected);
    edge_checks++;
    if (got !== expected)
      fail(NAME, $sformatf("edge %0d of the enable: %s %b, expected %b", n, what, got, expected));
  endtask

  task automatic final_codes();
    logic [4:0] c, id;
    real        x, err;
    for (int k = 0; k < 3; k++) begin
      c   = (k == 0) ? code1 : (k == 1) ? code2 : code3;
      id  = ideal_code(u_loops.base[k], u_loops.lsb[k], u_loops.target[k]);
      x   = (u_loops.target[k] - u_loops.base[k]) / u_loops.lsb[k];
      err = (stage_current(u_loops.base[k], u_loops.lsb[k], c, half[k]) - u_loops.target[k]) / u_loops.lsb[k];
      final_checks++;
      if (c !== id)
        fail(NAME, $sformatf("stage %0d: final code %0d, the model's ideal %0d (target %0.3f LSB above code 0)",
                             k + 1, c, id, x));
      if (x >= 0.0 && x < 32.0 && (err > 0.5 || err < -0.5))
        fail(NAME, $sformatf("stage %0d: final code %0d with half %b is %0.3f LSB from the target, more than half an LSB",
                             k + 1, c, half[k], err));
    end
  endtask

  int          n = 0;           // edge of the present enable; 0 while en or rst_n is low
  int unsigned seen_clears = 0;
  int          clkc_rises = 0;  // clkc pulses since the enable
  always @(posedge clk) begin : edge_monitor
    logic [4:0] pc [3];
    logic [4:0] nc [3];
    logic [2:0] ph, pv;
    logic       pb, pclkc, pdone;
    t_edge = $realtime;
    // Values just before the edge.
    pc[0] = code1;  pc[1] = code2;  pc[2] = code3;
    ph    = half;   pb = bias_en;   pclkc = clkc;   pdone = done;
    pv    = u_loops.valid;
    if (clears != seen_clears) begin
      seen_clears = clears;
      n = 0;
    end
    if (arst === 1'b1) n++;
    else n = 0;
    if (n <= 1) clkc_rises = 0;
    reference_step(n);
    #1.0;
    // After the edge.
    nc[0] = code1;  nc[1] = code2;  nc[2] = code3;
    check_bits(n, "bias_en", {4'b0, bias_en}, {4'b0, 1'(n >= B)});
    check_bits(n, "clkc",    {4'b0, clkc},    {4'b0, pulse_edge(n)});
    check_bits(n, "half",    {2'b0, half},    {2'b0, (n >= H_EDGE) ? 3'b111 : 3'b000});
    check_bits(n, "done",    {4'b0, done},    {4'b0, 1'(n >= DONE_EDGE)});
    for (int k = 0; k < 3; k++)
      check_bits(n, $sformatf("code%0d", k + 1), nc[k], (n >= B) ? exp_code[k] : 5'b00000);
    // A decision must read a valid comparator output.
    if (pb === 1'b1 && bias_en === 1'b1) begin
      for (int k = 0; k < 3; k++) begin
        if (nc[k] !== pc[k] || half[k] !== ph[k]) begin
          read_checks++;
          if (pv[k] !== 1'b1)
            fail(NAME, $sformatf("stage %0d: decided on edge %0d (code %b -> %b, half %b -> %b) with no valid comparator output for the code in place",
                                 k + 1, n, pc[k], nc[k], ph[k], half[k]));
        end
      end
    end
    if (pclkc !== 1'b1 && clkc === 1'b1) begin
      clkc_rises++;
      if (pdone === 1'b1) fail(NAME, $sformatf("clkc pulsed on edge %0d, after done", n));
    end
    if (pdone !== 1'b1 && done === 1'b1) begin
      cals++;
      if (n != DONE_EDGE)
        fail(NAME, $sformatf("done rose on edge %0d of the enable; the RTL header documents B+W+5*(S+2)+F = %0d",
                             n, DONE_EDGE));
      if (clkc_rises != 5)
        fail(NAME, $sformatf("%0d clkc pulses in the search, expected 5", clkc_rises));
      final_codes();
    end
  end

  // ---- Schedule ----------------------------------------------------------------------------------

  int unsigned seed_state    = SEED;
  int unsigned expected_cals = 0;
  int          rise_i        = 0;
  real         rise_offs [4] = '{10.0, 2.0, 23.0, 17.0};  // en rises 15, 23, 2 and 8 ns before an edge
  real         cut_offs  [3] = '{3.0, 12.0, 22.0};        // en falls early in a cycle, mid-cycle, late

  function automatic real draw(real lo, real hi);
    seed_state = xs32(seed_state);
    return lo + (hi - lo) * (real'(seed_state >> 8) / 16777216.0);
  endfunction

  // A target inside the DAC's reach, at least 0.1 LSB from any decision threshold.
  function automatic real rand_x();
    real u;
    u = draw(0.0, 32.0);
    return $floor(u) + 0.1 + 0.8 * (u - $floor(u));
  endfunction

  // Each stage: gain error within +-8%, offset within +-4 LSB on a 20 LSB pedestal; the target lies x
  // of the stage's own LSBs above its code-0 current.
  task automatic set_stages(real x0, real x1, real x2);
    real x [3];
    x = '{x0, x1, x2};
    for (int k = 0; k < 3; k++) begin
      u_loops.lsb[k]    = 1.0 + draw(-0.08, 0.08);
      u_loops.base[k]   = 20.0 + draw(-4.0, 4.0);
      u_loops.target[k] = u_loops.base[k] + u_loops.lsb[k] * x[k];
    end
  endtask

  task automatic en_rise();
    @(posedge clk);
    #(rise_offs[rise_i % 4]);
    rise_i++;
    en = 1'b1;
  endtask

  task automatic en_fall_after(int edges, real off);
    repeat (edges) @(posedge clk);
    #(off);
    en = 1'b0;
  endtask

  // A whole calibration, held HOLD edges after done, then disabled.
  task automatic calibrate(real x0, real x1, real x2);
    set_stages(x0, x1, x2);
    en_rise();
    expected_cals++;
    en_fall_after(DONE_EDGE + HOLD, 5.0);
    repeat (2) @(posedge clk);
  endtask

  // en falls after edge `cut` of an enable (cut = 0: en high between two edges only), then stays low
  // for `gap` edges.
  task automatic cut_by_en(int cut, real off, int gap);
    set_stages(rand_x(), rand_x(), rand_x());
    if (cut >= DONE_EDGE) expected_cals++;   // cut after done
    if (cut == 0) begin
      @(posedge clk);
      #(8.0);
      en = 1'b1;
      #(6.0);
      en = 1'b0;
    end else begin
      en_rise();
      en_fall_after(cut, off);
    end
    repeat (gap) @(posedge clk);
  endtask

  // rst_n asserted after edge `cut` with en high, released with en still high: a whole calibration
  // counted from the release.
  task automatic cut_by_rst(int cut, real off);
    set_stages(rand_x(), rand_x(), rand_x());
    en_rise();
    if (cut >= DONE_EDGE) expected_cals++;   // asserted after done
    repeat (cut) @(posedge clk);
    #(off);
    rst_n = 1'b0;
    set_stages(rand_x(), rand_x(), rand_x());
    repeat (3) @(posedge clk);
    #(14.0);
    rst_n = 1'b1;
    expected_cals++;
    en_fall_after(DONE_EDGE + 5, 5.0);
    repeat (2) @(posedge clk);
  endtask

  // en low for 3 ns between two edges after edge `at`: cleared, then a whole calibration from there.
  task automatic en_glitch(int at);
    set_stages(rand_x(), rand_x(), rand_x());
    en_rise();
    if (at >= DONE_EDGE) expected_cals++;    // the glitch after done
    repeat (at) @(posedge clk);
    #(6.0);
    en = 1'b0;
    #(3.0);
    en = 1'b1;
    expected_cals++;
    en_fall_after(DONE_EDGE + 5, 5.0);
    repeat (2) @(posedge clk);
  endtask

  initial begin : schedule
    // Power-up: rst_n and en low.
    set_stages(0.3, 31.6, 16.2);
    repeat (4) @(posedge clk);
    // en high while rst_n is low: nothing starts.
    #(10.0);
    en = 1'b1;
    repeat (6) @(posedge clk);
    // rst_n released with en high: the sequence counts from the release (the same synchroniser).
    #(7.0);
    rst_n = 1'b1;
    expected_cals++;
    en_fall_after(DONE_EDGE + HOLD, 5.0);
    repeat (3) @(posedge clk);
    // rst_n pulsed with en low: nothing starts.
    #(4.0);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #(11.0);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);

    // Targets over the code range, the ends 0 and 31 included, each enable with its own offsets.
    calibrate(0.85, 31.1, 15.7);
    calibrate(7.5, 8.4, 23.9);
    calibrate(1.2, 30.7, 10.6);
    calibrate(21.3, 4.45, 27.8);
    calibrate(15.2, 16.8, 0.5);
    calibrate(31.9, 0.1, 12.5);
    calibrate(10.4, 21.6, 5.3);
    calibrate(-2.5, 35.0, 19.3);   // beyond the DAC's reach: pinned at code 0 and code 31
    for (int i = 0; i < 4; i++) calibrate(rand_x(), rand_x(), rand_x());

    // en low after every edge of an enable (the synchroniser, the wake-up, each bit's settling, clkc
    // high and read cycles, the final wait, done), early, mid and late in the cycle; re-enabled after
    // 1 to 3 edges and calibrated whole.
    for (int c = 0; c <= DONE_EDGE + 1; c++) begin
      cut_by_en(c, cut_offs[c % 3], 1 + c % 3);
      calibrate(rand_x(), rand_x(), rand_x());
    end

    // rst_n asserted with en high: in the synchroniser, at bias_en, in the wake-up, at clkc high, in
    // the read cycle, at the last decision, after done.
    cut_by_rst(1, 4.0);
    cut_by_rst(2, 20.0);
    cut_by_rst(B, 4.0);
    cut_by_rst(B + 1, 12.0);
    cut_by_rst(P0, 3.0);
    cut_by_rst(P0 + 1, 12.0);
    cut_by_rst(P0 + 2 + STEP, 22.0);
    cut_by_rst(H_EDGE, 4.0);
    cut_by_rst(DONE_EDGE + 3, 12.0);

    // en low for 3 ns between edges: in the wake-up, at clkc high, mid-search, in the final wait.
    en_glitch(B + 2);
    en_glitch(P0);
    en_glitch(P0 + 2 + S);
    en_glitch(H_EDGE + 1);

    repeat (4) @(posedge clk);
    if (cals != expected_cals)
      fail(NAME, $sformatf("%0d calibrations reached done; the schedule expected %0d", cals, expected_cals));
    $display("[%s] %0d calibrations reached done (%0d expected); checked: %0d final codes, %0d outputs at edges, %0d decisions read, %0d clears",
             NAME, cals, expected_cals, final_checks, edge_checks, read_checks, clear_checks);
    finished++;
  end

endmodule
