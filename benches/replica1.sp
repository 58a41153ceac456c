* replica1: stage 1's replica as drawn, against the core it copies (lna_stage1, as drawn), with the loop closed by
* a search in place of the DAC and comparator: the DAC's sink current into IDAC is found by bisection (24 steps of
* .op) so that V(SENSE) = V(REF), which is what the calibration does. Then I_core / (2 I_rep), N = 2.
*   I_core: the stage's common-emitter collector currents, from the currents at its ports: the tail (the stage's
*     VSS, a 0 V meter) less the Q1 base currents (the bases' 0 V meter from VB), so the Q2 base currents (to VCAS)
*     and the collectors' supply do not enter it.
*   I_rep: Q_rep's collector current, the current through R_sense: replica1 draws from VDDL only through R_sense
*     and R_ref, so I_rep = I(VDDL) - I_REF (R_iso carries no DC current).
* ratio_err_pct = 100 |I_core / (2 I_rep) - 1|, at the nominal draw (the mismatch is the ratio_error row's, in the
* chain's configuration). Bases fed straight from VB (no base feed), collectors and VCAS ideal: VCAS 60 mV under
* VCC as vcas_bias sets it; the reference I_REF = 1 mA x T / 300.15 K (PTAT, as the IP expects). vdd, vddl from
* the corner.
vcc vcc 0 {vdd}
vcas vcas 0 {vdd - 0.06}
vddl vddl 0 {vddl}
biref ref 0 I = 1m * (temper + 273.15) / 300.15
idac idac 0 dc 0.5m
xrep idac vb sense ref vcc vddl 0 replica1
vmb vb vbs dc 0
xst vbs vbs vcc vcc vcas vss_s lna_stage1
vmt vss_s 0 dc 0
.options reltol=1e-4
.control
op
setplot const
let lo = 0.1m
let hi = 1.5m
let mid = 0.8m
let k = 0
while k < 24
  let mid = (lo + hi) / 2
  alter idac dc = $&mid
  op
  if v(sense) > v(ref)
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
end
alter idac dc = $&mid
op
let icore = i(vmt) - i(vmb)
let irep = -i(vddl) - @biref[i]
let ratio = icore / (2 * irep)
let ratio_err_pct = 100 * abs(ratio - 1)
print mid icore irep ratio
print v(sense) v(ref)
print ratio_err_pct
.endc
.end
