// tb_ridgeband_cal: the self-checking bench of the calibration logic (ridgeband_cal), which Verilator
// builds and runs (--binary --timing). One harness (benches/logic/cal_harness.sv) for each set
// of waits: the product's W = 8, S = 3, F = 3, the least that the RTL allows (1, 1, 1), and a longer
// set (12, 5, 2), so that the documented edge count is checked as a formula and not at one point.
// Prints each failed check with its time, then `failures = N`, the count of failed checks.

`timescale 1ns / 1ps

module tb_ridgeband_cal;
  import logic_tb_pkg::*;

  localparam int unsigned HARNESSES = 3;

  cal_harness #(.W(8),  .S(3), .F(3), .SEED(11), .NAME("W8 S3 F3"))  h_product ();
  cal_harness #(.W(1),  .S(1), .F(1), .SEED(23), .NAME("W1 S1 F1"))  h_least ();
  cal_harness #(.W(12), .S(5), .F(2), .SEED(37), .NAME("W12 S5 F2")) h_long ();

  initial begin
    // Bounded by count: 2000 polls 10 us apart (the schedules take well under 1 ms of simulated time).
    for (int i = 0; i < 2000 && finished < HARNESSES; i++) #10000.0;
    if (finished != HARNESSES)
      fail("top", $sformatf("%0d of %0d harnesses finished their schedule", finished, HARNESSES));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
