* sp bench: ridgeband_lna S-parameters, 1 to 300 GHz, at the trim codes and at codes 0 and 31.
* Each port references its own pad's ground: port 1 the RFIN pad's (VSS, node 0), port 2 the RFOUT pad's (VSSO).
* Figures (post script): gain_140_db, bw3db_ghz, s11_max_db (130-150 GHz) at the trim codes; mu_min over all three.
.include benches/lna_fixture.inc
.include spice/ridgeband_lna.spice
.include benches/sp_ports.inc
.control
.include benches/sp_runs.inc
.endc
.end
