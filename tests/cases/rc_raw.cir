* RC low-pass (R = 1k, C = 1p, tau = 1 ns) for the raw-file reader's test files.
* Writes the .tran plot alone in binary and ASCII, and the .ac and .tran plots together in one file.
* tests/test_raw.py runs it in a scratch folder; the raw files are not committed.
V1 in 0 dc 0 ac 1 pulse(0 1 1n 10p 10p 10n 20n)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
save v(in) v(out)
ac dec 2 1e6 1e10
tran 0.2n 6n
set filetype=binary
write rc_tran_bin.raw tran1.all
write rc_ac_tran_bin.raw ac1.all tran1.all
set filetype=ascii
write rc_tran_ascii.raw tran1.all
write rc_ac_tran_ascii.raw ac1.all tran1.all
.endc
.end
