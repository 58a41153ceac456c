* noise bench: .noise 130-150 GHz at the trim codes; nf_140_db referred to a 290 K source (post script).
* The 50 Ohm source and load resistors are noiseless (noisy=0), so the input-referred noise holds only the
* amplifier's own: F = 1 + v_in^2 / (4 k 290 K 50 Ohm). The source references the RFIN pad's ground
* (VSS, node 0), the load and the output noise the RFOUT pad's (VSSO).
.include benches/lna_fixture.inc
.include spice/ridgeband_lna.spice
vin src 0 dc 0 ac 1
rs src RFIN 50 noisy=0
rl RFOUT VSSO 50 noisy=0
.control
.include benches/trim.inc
.include benches/set_codes.inc
noise v(RFOUT,VSSO) vin lin 21 130G 150G
setplot previous
set filetype=binary
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
