* replica bench: .op of all three bias paths at the trim codes (target), ratio_err_pct = the largest
* |I_core / (N I_replica) - 1| over the stages, in percent; N = 2. Measured by nets, so a drawn block's extraction
* (whose devices are renumbered) reads the same way:
*   I_core: the stage's common-emitter collector currents (8, 10, 10 instances) = the stage's tail current (its
*     ground return's branch, gnd_return) less the Q1 base currents (its base feed's route branch, bb_feed);
*   I_replica: the replica's collector current (4, 5, 5 instances) = the current through R_sense = the replica's
*     VDDL current (its vddl_feed's branch: R_sense and R_ref are the only loads on it) less the reference current
*     through R_ref (the current that the bench sinks at IREFk: its source and its 100 kOhm shunt).
* References: the fixture's, proportional to absolute temperature.
* Also printed (not figures): each stage's signed error s1..s3 (%), Q1's and Q_rep's collector-emitter voltages
* (their tracking, design review R6), the sense drop, the cascode base line's distance under VCC (vcas_drop) and
* Q2's collector-emitter voltage (vce_q2_k, at most 1.6 V).
.include benches/lna_fixture.inc
.include spice/ridgeband_lna.spice
vp1 RFIN 0 dc 0
rl RFOUT VSSO 50
.control
.include benches/trim.inc
echo "trim_codes $&c1 $&c2 $&c3"
.include benches/set_codes.inc
op
let icore1 = l.xdut.xgs1.lg#branch - l.xdut.xbf1.lr#branch
let irep1 = l.xdut.xvl1.lr#branch - @biref1[i] - v(iref1) / 100e3
let s1 = 100 * (icore1 / (2 * irep1) - 1)
let e1 = abs(s1)
let icore2 = l.xdut.xgs2.lg#branch - l.xdut.xbf2.lr#branch
let irep2 = l.xdut.xvl2.lr#branch - @biref2[i] - v(iref2) / 100e3
let s2 = 100 * (icore2 / (2 * irep2) - 1)
let e2 = abs(s2)
let icore3 = l.xdut.xgs3.lg#branch - l.xdut.xbf3.lr#branch
let irep3 = l.xdut.xvl3.lr#branch - @biref3[i] - v(iref3) / 100e3
let s3 = 100 * (icore3 / (2 * irep3) - 1)
let e3 = abs(s3)
let ratio_err = e1
if e2 > ratio_err
  let ratio_err = e2
end
if e3 > ratio_err
  let ratio_err = e3
end
let vce_q1_1 = v(xdut.xs1.xp) - v(xdut.xs1.e)
let vce_rep1 = v(xdut.xr1.sc) - v(xdut.xr1.erep)
let vce_q1_2 = v(xdut.xs2.xp) - v(xdut.xs2.e)
let vce_rep2 = v(xdut.xr2.sc) - v(xdut.xr2.erep)
let vce_q1_3 = v(xdut.xs3.xp) - v(xdut.xs3.e)
let vce_rep3 = v(xdut.xr3.sc) - v(xdut.xr3.erep)
let drop1 = v(vddl) - v(xdut.sense1)
let drop2 = v(vddl) - v(xdut.sense2)
let drop3 = v(vddl) - v(xdut.sense3)
let vcas_drop = v(vcc) - v(xdut.vcasl)
let vce_q2_1 = v(xdut.cc1) - v(xdut.xs1.xp)
let vce_q2_3 = v(xdut.cc3) - v(xdut.xs3.xp)
print icore1 icore2 icore3 irep1 irep2 irep3 s1 s2 s3
print vcas_drop vce_q2_1 vce_q2_3
print vce_q1_1 vce_rep1 vce_q1_2 vce_rep2 vce_q1_3 vce_rep3
print drop1 drop2 drop3
echo "ratio_err_pct = $&ratio_err"
.endc
.end
