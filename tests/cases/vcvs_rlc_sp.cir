* Test two-port for the RF measurements (a test deck, not the IP): a matched 50 Ohm input, an ideal
* VCVS of gain 20 behind 50 Ohm, and a lossless parallel LC at the output port. At 140 GHz the output
* sees 50 || 50 = 25 Ohm, so S21 = 20/2 = 10 (20 dB); the 3-dB width is 1/(2 pi 25 C) = 28 GHz.
* C = 1/(2 pi 25 28e9) = 227.364 fF, L = 1/((2 pi 140e9)^2 C) = 5.6841 pH.
V1 in 0 dc 0 ac 1 portnum=1 z0=50
Rin in 0 50
E1 mid 0 in 0 20
Rout mid out 50
Ct out 0 227.364f
Lt out 0 5.6841p
V2 out2 0 dc 0 ac 0 portnum=2 z0=50
Vm out out2 0
.control
set num_threads=1
sp lin 1801 60e9 240e9 0
set filetype=ascii
write vcvs_rlc_sp.raw
.endc
.end
