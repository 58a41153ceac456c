// ridgeband_cal: successive-approximation bias calibration of the three LNA stages
// (the architecture, Logic: ridgeband_cal). One clock domain, clk = 40 MHz from the bench.
//
// Sequence, all three stages searched at once:
//   en rises (asynchronous; synchronised here)
//   -> bias_en = 1, code1..3 = 10000, half = 000; wait W cycles (mirrors, replica and Q_ref wake up)
//   -> for bit 4 down to 0:
//        the trial bit is set (bit 4 is already set from the wake-up),
//        wait S cycles (each code change settles to 0.1 LSB within S cycles: the design review, R2),
//        clkc high for one cycle (the StrongARM evaluates on its rising edge),
//        clkc low for one cycle (the comparator's output latch holds the decision),
//        at the end of that cycle cmp is read: cmp[k] = 1 means stage k+1's current is above target
//        (REFk > SENSEk), so the trial bit of code(k+1) is cleared; cmp[k] = 0 keeps it.
//        The same clock edge sets the next trial bit.
//   -> half = 111 on the edge of the last decision (the half-LSB cell rounds the truncating search),
//      wait F cycles, done = 1. clkc stays low while done (no clock near the RF path while it amplifies).
//   en low, from any state (a search cut short included): bias_en, codes, half, done and clkc all
//   go to 0 at once (en low asynchronously clears every flop through the reset synchroniser).
//
// Timing, in rising clk edges; edge 1 is the first edge at which en (high) meets setup:
//   edge 1            first synchroniser flop high
//   edge 2            run released
//   edge 3 = B        bias_en = 1, codes 10000, half 000
//   B+W+S             clkc high for bit 4 (B+W: the wake-up wait ends; S settling cycles follow)
//   B+W+S+2           bit 4 read; bit 3 set. Each bit takes S+2 cycles (S settle, clkc high, clkc low).
//   B+W+5*(S+2)       bit 0 read, half = 111                     (edge 36 with W = 8, S = 3)
//   B+W+5*(S+2)+F     done = 1                                   (edge 39 with F = 3)
//   With the first-cut W = 8, S = 3, F = 3, done rises 36 cycles after bias_en and 38 to 39 clock
//   periods after en: 950-975 ns at 40 MHz (within the 1.5 us wake budget). The architecture's
//   estimate of about 27 cycles (675 ns) counts no cycles for the clkc pulse, the read cycle or the
//   synchroniser; the edges above are what this module does (co-simulation smoke test: 965 ns from en
//   rising 15 ns before an edge). W, S and F must each be at least 1.
//
// Reset: rst_n asserts asynchronously and deasserts synchronously (through the same two-flop
// synchroniser as en). Every flop has an asynchronous clear, so no output is X after reset.

module ridgeband_cal #(
  parameter int unsigned W = 8,  // wake-up wait, cycles
  parameter int unsigned S = 3,  // settling wait after each trial bit, cycles
  parameter int unsigned F = 3   // settling wait after the half cell turns on, cycles
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic [2:0] cmp,     // cmp[k] for stage k+1: 1 = current above target
  output logic [4:0] code1,
  output logic [4:0] code2,
  output logic [4:0] code3,
  output logic [2:0] half,
  output logic       bias_en,
  output logic       clkc,
  output logic       done
);

  // Wide enough for the largest wait.
  localparam int unsigned CW = $clog2((W > S ? (W > F ? W : F) : (S > F ? S : F)) + 1);

  typedef enum logic [2:0] {
    IDLE   = 3'd0,
    WAKE   = 3'd1,
    SETTLE = 3'd2,
    PULSE  = 3'd3,
    READ   = 3'd4,
    FINISH = 3'd5,
    DONE   = 3'd6
  } state_t;

  // Reset synchroniser: rst_n and en both clear it asynchronously; it releases two edges after
  // both are high. run_n clears the state machine and every output flop.
  logic arst_n;
  logic sync1, run;
  assign arst_n = rst_n & en;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      sync1 <= 1'b0;
      run   <= 1'b0;
    end else begin
      sync1 <= 1'b1;
      run   <= sync1;
    end
  end

  (* fsm_encoding = "none" *)  // keep the binary encoding: IDLE = 0, so every flop clears on reset
  state_t          state;
  logic [CW-1:0]   cnt;
  logic [2:0]      bitn;   // bit under trial, 4..0

  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      state   <= IDLE;
      cnt     <= '0;
      bitn    <= 3'd0;     // loaded with 4 on leaving IDLE; 0 here keeps every flop a clear-type flop
      code1   <= 5'b00000;
      code2   <= 5'b00000;
      code3   <= 5'b00000;
      half    <= 3'b000;
      bias_en <= 1'b0;
      clkc    <= 1'b0;
      done    <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          // First edge after release: wake the bias, codes at mid scale.
          state   <= WAKE;
          cnt     <= CW'(W - 1);
          bitn    <= 3'd4;
          code1   <= 5'b10000;
          code2   <= 5'b10000;
          code3   <= 5'b10000;
          half    <= 3'b000;
          bias_en <= 1'b1;
          clkc    <= 1'b0;
          done    <= 1'b0;
        end
        WAKE: begin
          if (cnt == '0) begin
            state <= SETTLE;
            cnt   <= CW'(S - 1);
          end else begin
            cnt <= cnt - 1'b1;
          end
        end
        SETTLE: begin
          if (cnt == '0) begin
            state <= PULSE;
            clkc  <= 1'b1;
          end else begin
            cnt <= cnt - 1'b1;
          end
        end
        PULSE: begin
          state <= READ;
          clkc  <= 1'b0;
        end
        READ: begin
          // Decide the trial bit of each stage; set the next trial bit on the same edge.
          code1[bitn] <= ~cmp[0];
          code2[bitn] <= ~cmp[1];
          code3[bitn] <= ~cmp[2];
          if (bitn == 3'd0) begin
            half  <= 3'b111;
            state <= FINISH;
            cnt   <= CW'(F - 1);
          end else begin
            code1[bitn - 3'd1] <= 1'b1;
            code2[bitn - 3'd1] <= 1'b1;
            code3[bitn - 3'd1] <= 1'b1;
            bitn  <= bitn - 3'd1;
            state <= SETTLE;
            cnt   <= CW'(S - 1);
          end
        end
        FINISH: begin
          if (cnt == '0) begin
            state <= DONE;
            done  <= 1'b1;
          end else begin
            cnt <= cnt - 1'b1;
          end
        end
        DONE: begin
          // Hold the codes; clkc stays low.
        end
        default: begin
          state <= IDLE;
        end
      endcase
    end
  end

endmodule
