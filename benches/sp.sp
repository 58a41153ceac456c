* sp bench: ridgeband_lna S-parameters, 1 to 300 GHz, at the trim codes and at codes 0 and 31.
* Figures (post script): gain_140_db, bw3db_ghz, s11_max_db (130-150 GHz) at the trim codes; mu_min over all three.
.include benches/lna_fixture.inc
.include spice/ridgeband_lna.spice
vp1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
vp2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50
.control
.include benches/trim.inc
echo "trim_codes $&c1 $&c2 $&c3"
.include benches/set_codes.inc
sp lin 300 1G 300G
write sp_trim.raw s_1_1 s_2_1 s_1_2 s_2_2
let c1 = 0
let c2 = 0
let c3 = 0
.include benches/set_codes.inc
sp lin 300 1G 300G
write sp_code0.raw s_1_1 s_2_1 s_1_2 s_2_2
let c1 = 31
let c2 = 31
let c3 = 31
.include benches/set_codes.inc
sp lin 300 1G 300G
write sp_code31.raw s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
