* sp_runs.inc: the .control lines of the sp benches (sp, sp_shared): the DC trim search, then .sp from 1 to 300 GHz
* at the trim codes and at codes 0 and 31, each written to its raw file for the post script (ridgeband.post sp).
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
