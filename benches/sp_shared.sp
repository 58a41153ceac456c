* sp_shared: the sp bench on the chain with a return shared by both baluns (make return-sweep, tune/returns.py):
* an integration in which the input balun's and the output balun's grounds are joined and reach the RFIN pad's
* ground (VSS, node 0) through one inductance {lshared}, and the RFOUT pad's ground is the same node (VSSO tied to
* node 0), so that both ports reference it. The output current through the shared return is in series with the
* input: the loop that the layout avoids by keeping the two returns apart (spice/die_return.spice).
* The chain is build/returns/ridgeband_lna_shared.spice, which tune/returns.py writes from spice/ridgeband_lna.spice.
.include benches/lna_fixture.inc
.include build/returns/ridgeband_lna_shared.spice
.include benches/sp_ports.inc
vtie VSSO 0 0
.control
.include benches/sp_runs.inc
.endc
.end
