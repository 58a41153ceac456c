* comp: StrongARM offset at the real sense common mode, found by a binary search on the reference current.
* The comparator's inputs come through the replica's resistors (kit rppd unit w 4u l 1.65u b 0, ~125 Ohm), as in
* the stage-1 bias path: R_sense = two units in parallel (~62 Ohm) carrying the replica current (4 mA), and
* R_ref = two units in series (~250 Ohm) carrying I_REF = a quarter of it (1 mA): the sense drop at target is
* ~250 mV at typ and less at bcs. Node capacitances: 0.4 pF on SENSE (INN) and 0.1 pF on REF (INP), the sources'
* own (REF's a quarter of SENSE's); the replica collector is a 25 kOhm source (4 mA) and the reference a 100 kOhm
* one (1 mA).
* CLK: a rising edge at 5 ns through a kit sg13g2_buf_1 on VDDL; CMP drives a kit sg13g2_inv_1. The cell loads its
* two StrongARM outputs alike inside.
* Each trial is a fresh transient: reset (CLK low), one decision at 5 ns, CLK low again at 10 ns, and CMP read
* at 14 ns, so the output latch's hold is tested too. The run keeps its mismatch sample across alterparam/reset.
* offset_pct = 100 * Vos / (sense drop), Vos = V(INP) - V(INN) at the trip point (rppd mismatch excluded:
* the resistor ratio has its own line in the error budget).
* vint_max: the highest voltage on the integrating nodes DP and DN over every trial (V).
* vpair_max: an upper bound on any terminal pair of the cell's lv devices over every trial: the largest spread
* (highest node less lowest node, at each time point) over all of the cell's nodes, its pins included (V).

* vddl and vdd come from the corner (signoff's .param vddl, .param vdd)
.param isense = 4m
.param dv = 0
* reference current: a quarter of the sense current less dv over the nominal R_ref (~250 Ohm), so that
* V(INP) - V(INN) ~ dv (the search variable)
.param iref = {isense / 4 - dv / 250}

VDDL vddl 0 {vddl}
* R_sense: two rppd units in parallel (repeated instances)
XRS1 vddl inn 0 rppd w=4e-6 l=1.65e-6 m=1 b=0
XRS2 vddl inn 0 rppd w=4e-6 l=1.65e-6 m=1 b=0
* R_ref: two rppd units in series
XRR1 vddl nref 0 rppd w=4e-6 l=1.65e-6 m=1 b=0
XRR2 nref inp 0 rppd w=4e-6 l=1.65e-6 m=1 b=0
* bench current sinks through their own source impedance (replica collector; reference)
IS inn 0 {isense}
RSS inn 0 25k
CSS inn 0 0.4p
IR inp 0 {iref}
RSR inp 0 100k
CSR inp 0 0.1p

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
save v(inp) v(inn) v(cmp) v(vddl) v(clk) v(xdut.dp) v(xdut.dn) v(xdut.tail) v(xdut.outa) v(xdut.outb)
+ v(xdut.set) v(xdut.rst) v(xdut.q) v(xdut.qb)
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
let vpair_max = 0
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
  meas tran vmx max v(xdut.dp) from=0 to=14n
  meas tran vmx2 max v(xdut.dn) from=0 to=14n
  * spread over the cell's nodes: running elementwise max and min (max(a,b) = (a+b+|a-b|)/2)
  let nhi = v(vddl)
  let nlo = 0 * v(vddl)
  foreach nd inp inn clk cmp xdut.dp xdut.dn xdut.tail xdut.outa xdut.outb xdut.set xdut.rst xdut.q xdut.qb
    let nhi = (nhi + v($nd) + abs(nhi - v($nd))) / 2
    let nlo = (nlo + v($nd) - abs(nlo - v($nd))) / 2
  end
  let spr = vecmax(nhi - nlo)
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
  if {$tp}.spr > vpair_max
    let vpair_max = {$tp}.spr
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
print vpair_max
if ok > 0.5
  print offset_pct
end
.endc
.end
