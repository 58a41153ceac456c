* replica bench: .op of all three bias paths at the trim codes (target), ratio_err_pct = the largest
* |I_core / (N I_replica) - 1| over the stages, in percent. I_core: the summed collector current of the stage's
* common-emitter devices; I_replica: the summed collector current of its replica pair; N = 4, 5, 5.
.include benches/lna_fixture.inc
.include spice/ridgeband_lna.spice
vp1 RFIN 0 dc 0
rl RFOUT 0 50
.control
.include benches/trim.inc
.include benches/set_codes.inc
op
let icore1 = @q.xdut.xs1.xq1p0.qnpn13g2[ic] + @q.xdut.xs1.xq1p1.qnpn13g2[ic] + @q.xdut.xs1.xq1p2.qnpn13g2[ic] + @q.xdut.xs1.xq1p3.qnpn13g2[ic] + @q.xdut.xs1.xq1n0.qnpn13g2[ic] + @q.xdut.xs1.xq1n1.qnpn13g2[ic] + @q.xdut.xs1.xq1n2.qnpn13g2[ic] + @q.xdut.xs1.xq1n3.qnpn13g2[ic]
let irep1 = @q.xdut.xr1.xqrep0.qnpn13g2[ic] + @q.xdut.xr1.xqrep1.qnpn13g2[ic]
let e1 = 100 * abs(icore1 / (4 * irep1) - 1)
let icore2 = @q.xdut.xs2.xq1p0.qnpn13g2[ic] + @q.xdut.xs2.xq1p1.qnpn13g2[ic] + @q.xdut.xs2.xq1p2.qnpn13g2[ic] + @q.xdut.xs2.xq1p3.qnpn13g2[ic] + @q.xdut.xs2.xq1p4.qnpn13g2[ic] + @q.xdut.xs2.xq1n0.qnpn13g2[ic] + @q.xdut.xs2.xq1n1.qnpn13g2[ic] + @q.xdut.xs2.xq1n2.qnpn13g2[ic] + @q.xdut.xs2.xq1n3.qnpn13g2[ic] + @q.xdut.xs2.xq1n4.qnpn13g2[ic]
let irep2 = @q.xdut.xr2.xqrep0.qnpn13g2[ic] + @q.xdut.xr2.xqrep1.qnpn13g2[ic]
let e2 = 100 * abs(icore2 / (5 * irep2) - 1)
let icore3 = @q.xdut.xs3.xq1p0.qnpn13g2[ic] + @q.xdut.xs3.xq1p1.qnpn13g2[ic] + @q.xdut.xs3.xq1p2.qnpn13g2[ic] + @q.xdut.xs3.xq1p3.qnpn13g2[ic] + @q.xdut.xs3.xq1p4.qnpn13g2[ic] + @q.xdut.xs3.xq1n0.qnpn13g2[ic] + @q.xdut.xs3.xq1n1.qnpn13g2[ic] + @q.xdut.xs3.xq1n2.qnpn13g2[ic] + @q.xdut.xs3.xq1n3.qnpn13g2[ic] + @q.xdut.xs3.xq1n4.qnpn13g2[ic]
let irep3 = @q.xdut.xr3.xqrep0.qnpn13g2[ic] + @q.xdut.xr3.xqrep1.qnpn13g2[ic]
let e3 = 100 * abs(icore3 / (5 * irep3) - 1)
let ratio_err = e1
if e2 > ratio_err
  let ratio_err = e2
end
if e3 > ratio_err
  let ratio_err = e3
end
print icore1 icore2 icore3 irep1 irep2 irep3
echo "ratio_err_pct = $&ratio_err"
.endc
.end
