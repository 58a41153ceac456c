#!/usr/bin/env bash
# logic: the bench of the calibration logic (rtl/ridgeband_cal.sv), a command bench of the sign-off
# configuration. Run from the project's root; builds and runs in $SIGNOFF_DIR (default build/logic):
#   1. Verilator lints the RTL alone (-Wall);
#   2. Verilator builds and runs the self-checking bench (benches/logic/tb_ridgeband_cal.sv, with
#      the model of the three bias loops) and it prints `failures = N`;
#   3. Icarus runs the reset test (benches/logic/reset_test.sv) and it prints `reset_unknowns = N`.
# Prints the failed checks and unknown outputs, then the two figures. Exits non-zero, printing no
# figure, when a simulator is missing, a build fails, a simulation crashes or times out, or its
# summary line is missing: a check that can't run fails.
set -u

out="${SIGNOFF_DIR:-build/logic}"
die() { echo "logic: $*" >&2; exit 1; }

for tool in verilator iverilog vvp timeout; do
  command -v "$tool" > /dev/null 2>&1 || die "$tool not found"
done
[ -f rtl/ridgeband_cal.sv ] || die "run from the project's root (rtl/ridgeband_cal.sv not found)"
mkdir -p "$out" || die "cannot make $out"

RTL=rtl/ridgeband_cal.sv
TB=(benches/logic/logic_tb_pkg.sv "$RTL" benches/logic/bias_loops.sv benches/logic/cal_harness.sv
    benches/logic/tb_ridgeband_cal.sv)

# 1. The RTL alone, every warning fatal.
verilator --lint-only -Wall --top-module ridgeband_cal "$RTL" > "$out/lint.log" 2>&1 \
  || { cat "$out/lint.log" >&2; die "Verilator lint of $RTL failed"; }

# 2. The bench. Warning classes left out, for the bench's own style only: BLKSEQ and PROCASSINIT
# (a bench's monitors assign blocking, and its variables start at declared values), ZERODLY (delays
# from tables), SYNCASYNCNET (the bench samples en & rst_n on the clock, as the RTL clears by them).
# -O0: the build takes most of the time; the run takes well under a second.
rm -rf "$out/obj"
verilator --binary --timing -Wall -Wno-BLKSEQ -Wno-PROCASSINIT -Wno-ZERODLY -Wno-SYNCASYNCNET \
  --timescale 1ns/1ps --top-module tb_ridgeband_cal -Mdir "$out/obj" --build-jobs 2 \
  -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" -o tb "${TB[@]}" > "$out/verilator_build.log" 2>&1 \
  || { grep -E '^%(Error|Warning)' "$out/verilator_build.log" >&2; tail -20 "$out/verilator_build.log" >&2
       die "Verilator build of the bench failed (log: $out/verilator_build.log)"; }
[ -x "$out/obj/tb" ] || die "Verilator made no bench executable"

timeout 120 "$out/obj/tb" > "$out/tb.log" 2>&1
rc=$?
[ $rc -eq 0 ] || { tail -20 "$out/tb.log" >&2; die "the bench crashed or timed out (rc $rc, log: $out/tb.log)"; }
n_fail=$(grep -cE '^failures = [0-9]+$' "$out/tb.log")
[ "$n_fail" -eq 1 ] || die "the bench printed $n_fail summary lines 'failures = N', expected 1 (log: $out/tb.log)"
failures=$(sed -nE 's/^failures = ([0-9]+)$/\1/p' "$out/tb.log")

# 3. The reset test.
iverilog -g2012 -Wall -Wno-timescale -o "$out/reset_test.vvp" benches/logic/reset_test.sv "$RTL" \
  > "$out/iverilog_build.log" 2>&1 \
  || { cat "$out/iverilog_build.log" >&2; die "Icarus build of the reset test failed"; }
timeout 60 vvp -n "$out/reset_test.vvp" > "$out/reset_test.log" 2>&1
rc=$?
[ $rc -eq 0 ] || { tail -20 "$out/reset_test.log" >&2; die "the reset test crashed or timed out (rc $rc)"; }
n_unk=$(grep -cE '^reset_unknowns = [0-9]+$' "$out/reset_test.log")
[ "$n_unk" -eq 1 ] || die "the reset test printed $n_unk summary lines 'reset_unknowns = N', expected 1"
unknowns=$(sed -nE 's/^reset_unknowns = ([0-9]+)$/\1/p' "$out/reset_test.log")

# Report: the harnesses' summaries, the first failed checks and unknowns (all are in the logs).
grep -E '^\[' "$out/tb.log"
grep -E '^FAIL' "$out/tb.log" | head -40
[ "$failures" -gt 40 ] && echo "logic: $failures failed checks, the first 40 shown (all in $out/tb.log)"
grep -E '^UNKNOWN' "$out/reset_test.log" | head -40
echo "failures = $failures"
echo "reset_unknowns = $unknowns"
