* comp: StrongARM offset at the real sense common mode, found by a binary search on the reference current.
* The comparator sees the replica's R_sense and R_ref (kit rppd, ~125 Ohm each, from VDDL): 2 mA through R_sense
* (the sense drop at target, ~250 mV at typ, ~225 mV at bcs) and the reference current through R_ref. Both
* currents come from the bench through a 100 kOhm / 0.5 pF source impedance (the replica collector and its wire).
* CLK: a rising edge at 5 ns through a kit sg13g2_buf_1 on VDDL; CMP drives a kit sg13g2_inv_1.
* Each trial is a fresh transient: reset (CLK low), one decision at 5 ns, CLK low again at 10 ns, and CMP read
* at 14 ns, so the output latch's hold is tested too. The run keeps its mismatch sample across alterparam/reset.
* offset_pct = 100 * Vos / (sense drop), Vos = V(INP) - V(INN) at the trip point (rppd mismatch excluded:
* the resistor ratio has its own line in the error budget).

* vddl and vdd come from the corner (signoff's .param vddl, .param vdd)
.param isense = 2m
.param dv = 0
* reference current: the sense current less dv over the nominal ~125 Ohm, so V(INP) - V(INN) ~ dv (the search variable)
.param iref = {isense - dv / 125}

VDDL vddl 0 {vddl}
* R_sense and R_ref: kit rppd, w 4u l 1.65u (~125 Ohm), equal so kickback sees equal impedances
XRS vddl inn 0 rppd w=4e-6 l=1.65e-6 m=1 b=0
XRR vddl inp 0 rppd w=4e-6 l=1.65e-6 m=1 b=0
* bench current sinks through a real source impedance (equal on both sides)
IS inn 0 {isense}
RSS inn 0 100k
CSS inn 0 0.5p
IR inp 0 {iref}
RSR inp 0 100k
CSR inp 0 0.5p

* clock: a 100 ps edge source through 50 Ohm into a kit buffer on VDDL
VCK ckraw 0 PULSE(0 {vddl} 5n 100p 100p 5n 40n)
RCK ckraw ckin 50
xb clk ckin vddl 0 sg13g2_buf_1

xdut inp inn clk cmp vddl 0 strongarm
* a kit gate loading CMP (the logic input it drives)
xload cmpb cmp vddl 0 sg13g2_inv_1

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(inp) v(inn) v(cmp) v(vddl)
setplot const
let lo = -16m
let hi = 16m
let ok = 1
* one trial: run at dv = the value given, then read CMP after the hold and the input difference before the edge
* (results copied into the const plot, the transient's plot destroyed)
let k = -2
let vlo = 0
let vhi = 0
let drop = 0
let vint_max = 0
while k < 13
  if k = -2
    let mid = lo
  end
  if k = -1
    let mid = hi
  end
  if k >= 0
    let mid = (lo + hi) / 2
  end
  alterparam dv = $&mid
  reset
  tran 20p 14n
  meas tran cm find v(cmp) at=14n
  meas tran vpm find v(inp) at=4.9n
  meas tran vnm find v(inn) at=4.9n
  meas tran vdm find v(vddl) at=4.9n
  meas tran vmx max v(xdut.dp) from=4n to=14n
  meas tran vmx2 max v(xdut.dn) from=4n to=14n
  set tp = $curplot
  setplot const
  let c = {$tp}.cm
  let vd = {$tp}.vpm - {$tp}.vnm
  let drop = {$tp}.vdm - {$tp}.vnm
  let half = {$tp}.vdm / 2
  let vmaxi = max({$tp}.vmx, {$tp}.vmx2)
  if vmaxi > vint_max
    let vint_max = vmaxi
  end
  destroy $tp
  if k = -2
    let vlo = vd
    if c > half
      echo "comp: CMP = 1 at the low end of the search range"
      let ok = 0
    end
  end
  if k = -1
    let vhi = vd
    if c < half
      echo "comp: CMP = 0 at the high end of the search range"
      let ok = 0
    end
  end
  if k >= 0
    if c > half
      let hi = mid
      let vhi = vd
    else
      let lo = mid
      let vlo = vd
    end
  end
  let k = k + 1
end
let vos_mv = 1000 * (vlo + vhi) / 2
let drop_mv = 1000 * drop
let offset_pct = 100 * (vlo + vhi) / 2 / drop
print drop_mv
print vos_mv
print vint_max
if ok > 0.5
  print offset_pct
end
.endc
.end
