# ridgeband_cal: timing constraints for the stock OpenROAD flow on ihp-sg13g2 (sg13g2_stdcell).
# Times in ns, loads in pF (the kit's Liberty units).

current_design ridgeband_cal

# One clock domain: clk, 40 MHz from the bench (the architecture, Logic: ridgeband_cal).
# ORFS reads the period for synthesis from the line "set clk_period".
set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]
# The bench drives clk with 200 ps edges.
set_input_transition 0.2 [get_ports clk]

# Derate of the specification's slack rows: early paths 5% faster, late paths 5% slower, at both corners.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- Inputs --------------------------------------------------------------------------------------------------
# Every data input arrives through a kit gate: the comparator's output gate for cmp, the system's logic for en
# and rst_n.
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {cmp[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {en rst_n}]

# cmp[2:0] comes from the StrongARMs' output latches. It changes only after a rising edge of clkc, which this
# block launches itself, and the block reads it two clock edges later (clkc high one cycle, low one cycle, the
# latch holding the decision). Timed here as if it were a single-cycle path: half a period (12.5 ns) from the
# clk edge is budgeted for clk -> clkc out, the StrongARM's decision, its output latch and gate; the capture
# flops keep the other half. No lower bound is claimed: for hold, cmp is taken to change at the clk edge itself.
set_input_delay -max [expr {$clk_period * 0.5}] -clock clk [get_ports {cmp[*]}]
set_input_delay -min 0.0 -clock clk [get_ports {cmp[*]}]

# en and rst_n are asynchronous to clk. Both reach only the asynchronous clears of the two-flop synchroniser
# (arst_n = rst_n & en); its release is synchronised in the RTL, so no clk-relative arrival exists for them.
# An input delay gives them a clock, and the false path keeps them out of setup, hold, recovery and removal.
# The synchroniser's output (run) clears every other flop: that path starts at a flop and is timed.
set_input_delay 0.0 -clock clk [get_ports {en rst_n}]
set_false_path -from [get_ports {en rst_n}]

# ---- Outputs -------------------------------------------------------------------------------------------------
# code1..3, half and bias_en drive the bias DACs (switch gates, the half-LSB cell, the IP's EN); clkc drives the
# comparators' clock; done goes to the system. Each reaches its analog pin through a kit buffer (sg13g2_buf_1,
# 2.3 fF at typ) over wiring to the bias blocks: 25 fF stated for pin, buffer and about 150 um of route.
set_load 0.025 [all_outputs]

# The settling waits (S = 3 cycles after each trial bit, W and F likewise; the design review, R2) and the clkc
# pulse are counted from clk edges, so every output must have reached its pin 2.5 ns (a tenth of the period)
# after the edge that launches it: the codes and clkc then keep their order and at most 2.5 ns of the 75 ns
# settling window is spent in the logic.
set_output_delay -max [expr {$clk_period - 2.5}] -clock clk [all_outputs]
# The receivers are analog, with no hold requirement against clk: a change any time after the edge is fine.
set_output_delay -min 0.0 -clock clk [all_outputs]
