// logic_tb_pkg: the failure count and the seeded random numbers shared by the logic bench's parts
// (benches/logic: the harness around ridgeband_cal and the model of the three bias loops).
// Every failed check goes through fail(), which prints it with its time; the top prints the count.

`timescale 1ns / 1ps

package logic_tb_pkg;

  int unsigned failures = 0;   // failed checks, over every harness
  int unsigned finished = 0;   // harnesses that have run their whole schedule

  function automatic void fail(string where, string what);
    failures++;
    $display("FAIL at %0.3f ns [%s] %s", $realtime, where, what);
  endfunction

  // xorshift32: fixed seeds give the same draws in every run and on every simulator.
  function automatic int unsigned xs32(int unsigned s);
    int unsigned x;
    x = (s == 0) ? 32'h2545_F491 : s;
    x = x ^ (x << 13);
    x = x ^ (x >> 17);
    x = x ^ (x << 5);
    return x;
  endfunction

  // A stage's current, in units of the nominal LSB (the model of the bias loops, benches/logic/bias_loops.sv).
  function automatic real stage_current(real base, real lsb, logic [4:0] code, logic h);
    return base + lsb * (real'(code) + (h ? 0.5 : 0.0));
  endfunction

  // The model's ideal: the code whose current, half cell on, lies nearest the target (all 32 tried).
  function automatic logic [4:0] ideal_code(real base, real lsb, real target);
    logic [4:0] best;
    real        err, best_err;
    best     = 5'd0;
    best_err = 1.0e30;
    for (int c = 0; c < 32; c++) begin
      err = stage_current(base, lsb, 5'(c), 1'b1) - target;
      if (err < 0.0) err = -err;
      if (err < best_err) begin
        best_err = err;
        best     = 5'(c);
      end
    end
    return best;
  endfunction

endpackage
