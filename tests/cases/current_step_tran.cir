* A current step of known settling: 1 mA into R = 1 kOhm || C = 1 pF (tau = 1 ns) from t = 1 ns.
* v(out) = 1 V (1 - exp(-(t - 1n)/tau)): within 1% after tau ln(100) = 4.605 ns.
I1 0 out dc 0 pulse(0 1m 1n 1p 1p 100n 200n)
R1 out 0 1k
C1 out 0 1p
.control
set num_threads=1
save v(out)
tran 5p 40n 0 5p
set filetype=binary
write current_step_tran.raw
.endc
.end
