// ridgeband_cal_cosim: ridgeband_cal with one input vector and one output vector, for ngspice
// d_cosim through Verilator (`ngspice vlnggen` orders a module's ports by its own rules, so the
// co-simulated module has exactly one input port and one output port).
//
// Bit order (fixed; the benches rely on it):
//   din[5]  = cmp[2]   (stage 3)      dout[20]    = done
//   din[4]  = cmp[1]   (stage 2)      dout[19]    = clkc
//   din[3]  = cmp[0]   (stage 1)      dout[18]    = bias_en
//   din[2]  = en                      dout[17:15] = half[2:0]
//   din[1]  = rst_n                   dout[14:10] = code3[4:0]
//   din[0]  = clk                     dout[9:5]   = code2[4:0]
//                                     dout[4:0]   = code1[4:0]
//
// d_cosim numbers a vector from its most significant bit: the first node in the instance's
// input list is din[5], the first node in its output list is dout[20]. So an instance reads
//   a_cal [cmp3 cmp2 cmp1 en rst_n clk]
//   + [done clkc bias_en h2 h1 h0 d3_4 d3_3 d3_2 d3_1 d3_0 d2_4 ... d2_0 d1_4 ... d1_0] cal_model
// with .model cal_model d_cosim simulation="<absolute path>/ridgeband_cal_cosim.so"

module ridgeband_cal_cosim #(
  parameter int unsigned W = 8,
  parameter int unsigned S = 3,
  parameter int unsigned F = 3
) (
  input  logic [5:0]  din,
  output logic [20:0] dout
);

  logic [4:0] code1, code2, code3;
  logic [2:0] half;
  logic       bias_en, clkc, done;

  ridgeband_cal #(.W(W), .S(S), .F(F)) u_cal (
    .clk     (din[0]),
    .rst_n   (din[1]),
    .en      (din[2]),
    .cmp     (din[5:3]),
    .code1   (code1),
    .code2   (code2),
    .code3   (code3),
    .half    (half),
    .bias_en (bias_en),
    .clkc    (clkc),
    .done    (done)
  );

  assign dout = {done, clkc, bias_en, half, code3, code2, code1};

endmodule
