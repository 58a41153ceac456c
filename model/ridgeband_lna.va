// ridgeband_lna: behavioural model of the 140 GHz LNA between its 50 Ohm pins RFIN and RFOUT (the S21 between the
// baluned single-ended ports is what the specification calls the differential gain). Three stages in cascade, each
// with a gain, a noise factor and a compression law that follow its bias code. Continuous-time constructs only.
//
// Frame: every internal node is a voltage wave in a 50 Ohm (z0) frame, so a node's power is V^2 / (2 z0) for an
// amplitude V. Stage k (k = 1, 2, 3) maps its input node x_k to its output node x_(k+1):
//
//   d_k    = code_k + 0.5 half_k - cref_k                      code offset from the fit's reference code, in LSB
//   G_k    = g_k + gs_k d_k + gq_k d_k^2                        available gain at 140 GHz, dB
//   NF_k   = nf_k + nfs_k d_k + nfq_k d_k^2                     noise figure at its source, dB
//   A_k    = 10^(G_k / 20)                                      voltage gain in the z0 frame
//   Vo_k   = sqrt(2 z0 10^((op1_k - 30) / 10)) / 0.6352         saturation amplitude from the 1-dB output point
//   x_(k+1) = Vo_k tanh(A_k (x_k + e_k) / Vo_k)                 smooth compression law
//   e_k    : white noise voltage, PSD (F_k - 1) k T0 z0         referred to the stage input; T0 = 290 K
//
// 0.6352 is the first harmonic of tanh(u sin wt) at u = 0.7127, where its gain is 1 dB under the small-signal
// one: a sine of output amplitude 0.6352 Vo is at the 1-dB point. The input node is a matched z0 termination
// (source and load in parallel give a noise PSD k T0 z0 there), so with e_k the cascade's noise factor is Friis's:
// F = F_1 + (F_2 - 1)/G_1 + (F_3 - 1)/(G_1 G_2). The output is a Thevenin source 2 x_4 behind z0, so a z0 load sees
// x_4 and S21 = A_1 A_2 A_3 (small signal): the gain in dB is G_1 + G_2 + G_3. The terminations are noiseless:
// their noise is inside F_1 (input) or divided by the whole gain (output).
//
// Parameters: codes are instance parameters; the stage figures are model parameters, fitted at a corner by
// benches/model.py from block runs (gain and noise) and from the recorded `make p1db` sweep (op1_k). The model is
// flat in frequency: it holds at 140 GHz, where it is fitted, and nowhere else.

`include "constants.vams"
`include "disciplines.vams"

module ridgeband_lna_va(rfin, rfout);
  inout rfin, rfout;
  electrical rfin, rfout;
  electrical e1, x2, e2, x3, e3, x4;     // x_k: stage nodes; e_k: x_k plus its stage's input noise

  parameter real z0 = 50.0 from (0:inf);
  parameter real t0 = 290.0 from (0:inf);       // noise-figure reference temperature, K

  (*type="instance"*) parameter integer code1 = 16 from [0:31];
  (*type="instance"*) parameter integer code2 = 16 from [0:31];
  (*type="instance"*) parameter integer code3 = 16 from [0:31];
  (*type="instance"*) parameter integer half1 = 1 from [0:1];
  (*type="instance"*) parameter integer half2 = 1 from [0:1];
  (*type="instance"*) parameter integer half3 = 1 from [0:1];

  // stage 1
  parameter real cref1 = 16.5;                  // reference code (LSB, half cell included)
  parameter real g1 = 10.0;                     // dB at cref1
  parameter real gs1 = 0.0;                     // dB per LSB
  parameter real gq1 = 0.0;                     // dB per LSB^2
  parameter real nf1 = 6.0;                     // dB at cref1
  parameter real nfs1 = 0.0;
  parameter real nfq1 = 0.0;
  parameter real op1_1 = 10.0;                  // output 1-dB compression point, dBm in the z0 frame
  // stage 2
  parameter real cref2 = 16.5;
  parameter real g2 = 10.0;
  parameter real gs2 = 0.0;
  parameter real gq2 = 0.0;
  parameter real nf2 = 6.0;
  parameter real nfs2 = 0.0;
  parameter real nfq2 = 0.0;
  parameter real op1_2 = 10.0;
  // stage 3
  parameter real cref3 = 16.5;
  parameter real g3 = 10.0;
  parameter real gs3 = 0.0;
  parameter real gq3 = 0.0;
  parameter real nf3 = 6.0;
  parameter real nfs3 = 0.0;
  parameter real nfq3 = 0.0;
  parameter real op1_3 = 10.0;

  real d1, d2, d3, a1, a2, a3, f1, f2, f3, vo1, vo2, vo3;

  analog begin
    d1 = code1 + 0.5 * half1 - cref1;
    d2 = code2 + 0.5 * half2 - cref2;
    d3 = code3 + 0.5 * half3 - cref3;
    a1 = pow(10.0, (g1 + gs1 * d1 + gq1 * d1 * d1) / 20.0);
    a2 = pow(10.0, (g2 + gs2 * d2 + gq2 * d2 * d2) / 20.0);
    a3 = pow(10.0, (g3 + gs3 * d3 + gq3 * d3 * d3) / 20.0);
    f1 = pow(10.0, (nf1 + nfs1 * d1 + nfq1 * d1 * d1) / 10.0);
    f2 = pow(10.0, (nf2 + nfs2 * d2 + nfq2 * d2 * d2) / 10.0);
    f3 = pow(10.0, (nf3 + nfs3 * d3 + nfq3 * d3 * d3) / 10.0);
    vo1 = sqrt(2.0 * z0 * pow(10.0, (op1_1 - 30.0) / 10.0)) / 0.6352;
    vo2 = sqrt(2.0 * z0 * pow(10.0, (op1_2 - 30.0) / 10.0)) / 0.6352;
    vo3 = sqrt(2.0 * z0 * pow(10.0, (op1_3 - 30.0) / 10.0)) / 0.6352;

    // input: matched termination
    I(rfin) <+ V(rfin) / z0;
    // stage input noise: e_k = x_k + a noise voltage of PSD (F_k - 1) k T0 z0
    V(e1, rfin) <+ white_noise((f1 - 1.0) * `P_K * t0 * z0, "stage1");
    V(e2, x2) <+ white_noise((f2 - 1.0) * `P_K * t0 * z0, "stage2");
    V(e3, x3) <+ white_noise((f3 - 1.0) * `P_K * t0 * z0, "stage3");
    // stages: x_(k+1) = Vo_k tanh(A_k e_k / Vo_k)
    V(x2) <+ vo1 * tanh(a1 * V(e1) / vo1);
    V(x3) <+ vo2 * tanh(a2 * V(e2) / vo2);
    V(x4) <+ vo3 * tanh(a3 * V(e3) / vo3);
    // output: Thevenin source 2 x_4 behind z0
    I(rfout) <+ (V(rfout) - 2.0 * V(x4)) / z0;
  end
endmodule
