* cmstab bench: common-mode stability of ridgeband_lna, 0.1 to 300 GHz, at the trim codes and at codes 0 and 31.
* Each common-mode two-port has its ports at the device terminals, with the whole chain and every feed in place:
*   cm_s1: stage-1 bases (b1p, b1n) to stage-1 collectors (c1p, c1n)     cm_s2, cm_s3: the same for stages 2, 3
*   cm_s13: stage-1 bases to stage-3 collectors (a loop through the shared VCAS line or supplies)
* A port reaches a terminal pair through an ideal common-mode coupler (bench elements, not part of the IP):
* a VCVS senses (Vp + Vn) / 2 and two CCCS put half of the port's current into each terminal. It loads no
* differential mode and delivers the port's power to the common mode alone. Each coupler hangs behind a
* DC-blocking capacitor (10 nF: 0.16 Ohm at 0.1 GHz) that is altered to 1e-21 F when its two-port is not
* measured, so only one pair of couplers loads the circuit at a time. The couplers sense and inject against
* the stages' own ground, the die's plane (xdut.gpl); the RF ports are terminated at their own pads' grounds
* (RFIN at VSS, node 0; RFOUT at VSSO). The nominal chain is symmetric, so the
* common mode is measured on its own. Figure (post script): mu_cm_min, the least mu over every two-port,
* frequency and code.
.include benches/lna_fixture.inc
.include spice/ridgeband_lna.spice
* RF ports of the IP terminated as in use
rsrc RFIN 0 50
rload RFOUT VSSO 50
* the two measurement ports
vp1 pa 0 dc 0 ac 1 portnum 1 z0 50
vp2 pb 0 dc 0 ac 0 portnum 2 z0 50
* couplers: the base pair of stage k on port 1, the collector pair of stage k on port 2
cbk1 pa xb1 1e-21
eb1 xb1 0 value={(v(xdut.b1p) + v(xdut.b1n)) / 2 - v(xdut.gpl)}
fb1p xdut.gpl xdut.b1p eb1 0.5
fb1n xdut.gpl xdut.b1n eb1 0.5
cbk2 pa xb2 1e-21
eb2 xb2 0 value={(v(xdut.b2p) + v(xdut.b2n)) / 2 - v(xdut.gpl)}
fb2p xdut.gpl xdut.b2p eb2 0.5
fb2n xdut.gpl xdut.b2n eb2 0.5
cbk3 pa xb3 1e-21
eb3 xb3 0 value={(v(xdut.b3p) + v(xdut.b3n)) / 2 - v(xdut.gpl)}
fb3p xdut.gpl xdut.b3p eb3 0.5
fb3n xdut.gpl xdut.b3n eb3 0.5
cck1 pb xc1 1e-21
ec1 xc1 0 value={(v(xdut.c1p) + v(xdut.c1n)) / 2 - v(xdut.gpl)}
fc1p xdut.gpl xdut.c1p ec1 0.5
fc1n xdut.gpl xdut.c1n ec1 0.5
cck2 pb xc2 1e-21
ec2 xc2 0 value={(v(xdut.c2p) + v(xdut.c2n)) / 2 - v(xdut.gpl)}
fc2p xdut.gpl xdut.c2p ec2 0.5
fc2n xdut.gpl xdut.c2n ec2 0.5
cck3 pb xc3 1e-21
ec3 xc3 0 value={(v(xdut.c3p) + v(xdut.c3n)) / 2 - v(xdut.gpl)}
fc3p xdut.gpl xdut.c3p ec3 0.5
fc3n xdut.gpl xdut.c3n ec3 0.5
.control
.include benches/trim.inc
echo "trim_codes $&c1 $&c2 $&c3"
set filetype=binary
.include benches/set_codes.inc
set tag = trim
.include benches/cmstab_pairs.inc
let c1 = 0
let c2 = 0
let c3 = 0
.include benches/set_codes.inc
set tag = code0
.include benches/cmstab_pairs.inc
let c1 = 31
let c2 = 31
let c3 = 31
.include benches/set_codes.inc
set tag = code31
.include benches/cmstab_pairs.inc
.endc
.end
