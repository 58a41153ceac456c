* comp: StrongARM offset at the real sense common mode, found by a binary search on the reference current.
* Inputs as replica1 drives them (its SENSE/REF network, copied here element for element; keep in step with the
* cell): kit rppd units w 24u l 11.3u b 0 (~125 Ohm). R_sense = two units in parallel (~62 Ohm) from VDDL to SC
* carrying the replica current (4 mA), R_iso = one unit and two in parallel (~187 Ohm, no DC current) from SC to
* SENSE, R_ref = two units in series (~250 Ohm) carrying I_REF = a quarter of the replica current (1 mA); the
* sense drop at target is ~250 mV at typ and less at bcs. cap_cmim 20 x 20 um (~0.6 pF) on SENSE and on REF. The
* replica collector (SC) is a 25 kOhm source with 0.1 pF (four Nx 1 collectors and their wire); the reference a
* 100 kOhm one with 0.05 pF. INP = REF and INN = SENSE, as in the chain.
* CLK: a 100 ps edge through 50 Ohm into a kit sg13g2_buf_1 on VDDL; CMP drives a kit sg13g2_inv_1 (the logic's
* input). The cell loads its two StrongARM outputs alike inside.
* Each trial is a fresh transient that starts from power-up and makes the first decision after it, the case of
* the design review's R16:
*   0.2 to 1.2 ns   VDDL ramps from 0 (a fast ramp, the harsh case for lv stress); the reference ramps with it
*   up to tson      the replica is still off: SENSE sits at VDDL, 250 mV over REF, while CLK is low
*   tson            the replica current steps on (0.2 ns)
*   tedge           CLK rises: the decision, 75 ns (the logic's S = 3 cycles) after the sense step
*   tedge + thi     CLK falls: 25 ns high, one 40 MHz cycle, as the logic pulses it
*   tedge + 2 thi   CMP read at the end of the next cycle, as the logic reads it: the output latch must hold
* offset_pct = 100 * Vos / (sense drop); Vos = V(INP) - V(INN) at the pins just before the edge, at the trip
* point (so the rppd mismatch of R_sense and R_ref is not in it: the resistor ratio has its own budget line).
* Plain figures, no row: dpdn_mv, the largest |V(DP) - V(DN)| at the clock edge over the trials (R16: every
* decision starts balanced); lv_pair_max_v, the largest voltage between any two terminals of any sg13_lv device
* of the cell and of the bench's kit gates, over every trial from power-up on (the device is echoed).

* vddl comes from the corner (signoff's .param vddl); the comparator runs from VDDL alone
.param isense = 4m
.param dv = 0
* reference current: a quarter of the sense current less dv over the nominal R_ref (~250 Ohm), so that
* V(INP) - V(INN) ~ dv (the search variable)
.param iref = {isense / 4 - dv / 250}
* timeline (set from the control section below)
.param tson = 3n
.param tedge = 78n
.param thi = 25n

VDDL vddl 0 PWL(0 0 0.2n 0 1.2n {vddl})
* R_sense: two rppd units in parallel (repeated instances), VDDL to SC
XRS1 vddl sc 0 rppd w=24e-6 l=11.3e-6 m=1 b=0
XRS2 vddl sc 0 rppd w=24e-6 l=11.3e-6 m=1 b=0
* R_iso: one unit, then two in parallel, SC to SENSE (INN)
XRI0 sc ia 0 rppd w=24e-6 l=11.3e-6 m=1 b=0
XRI1 ia inn 0 rppd w=24e-6 l=11.3e-6 m=1 b=0
XRI2 ia inn 0 rppd w=24e-6 l=11.3e-6 m=1 b=0
* R_ref: two rppd units in series, VDDL to REF (INP)
XRR1 vddl nref 0 rppd w=24e-6 l=11.3e-6 m=1 b=0
XRR2 nref inp 0 rppd w=24e-6 l=11.3e-6 m=1 b=0
* equal pin capacitors, as in replica1
XCSEN inn 0 cap_cmim w=20e-6 l=20e-6 m=1
XCREF inp 0 cap_cmim w=20e-6 l=20e-6 m=1
* bench current sinks with their own source impedance (replica collector; reference)
IS sc 0 PWL(0 0 {tson} 0 {tson + 0.2n} {isense})
RSS sc 0 25k
CSS sc 0 0.1p
IR inp 0 PWL(0 0 0.2n 0 1.2n {iref})
RSR inp 0 100k
CSR inp 0 0.05p

* clock: a 100 ps edge source through 50 Ohm into a kit buffer on VDDL
VCK ckraw 0 PULSE(0 {vddl} {tedge} 100p 100p {thi} 1)
RCK ckraw ckin 50
xb clk ckin vddl 0 sg13g2_buf_1

xdut inp inn clk cmp vddl 0 strongarm
* a kit gate loading CMP (the logic input it drives)
xload cmpb cmp vddl 0 sg13g2_inv_1

.options method=gear reltol=1e-4
.control
set num_threads=1
* the sg13_lv devices whose terminal pairs are scanned, the cell's and the bench's kit gates: five words each,
* name drain gate source bulk ("zero" is ground). Keep this list in step with the strongarm cell.
set lv = ( xdut.xmsp xdut.gp clk inp vddl
+ xdut.xmsn xdut.gn clk inn vddl
+ xdut.xmkp1 xdut.ckb clk vddl vddl
+ xdut.xmkn1 xdut.ckb clk zero zero
+ xdut.xmkp2 xdut.ckd xdut.ckb vddl vddl
+ xdut.xmkn2 xdut.ckd xdut.ckb zero zero
+ xdut.xm1 xdut.dp xdut.gp xdut.tail zero
+ xdut.xm2 xdut.dn xdut.gn xdut.tail zero
+ xdut.xm0 xdut.tail xdut.ckd zero zero
+ xdut.xm3 xdut.outa xdut.outb xdut.dp zero
+ xdut.xm4 xdut.outb xdut.outa xdut.dn zero
+ xdut.xm5 xdut.outa xdut.outb vddl vddl
+ xdut.xm6 xdut.outb xdut.outa vddl vddl
+ xdut.xm7 xdut.outa clk vddl vddl
+ xdut.xm8 xdut.outb clk vddl vddl
+ xdut.xm9 xdut.dp clk vddl vddl
+ xdut.xm10 xdut.dn clk vddl vddl
+ xdut.xmeq xdut.dp clk xdut.dn vddl
+ xdut.xmpia xdut.set xdut.outa vddl vddl
+ xdut.xmnia xdut.set xdut.outa zero zero
+ xdut.xmpib xdut.rst xdut.outb vddl vddl
+ xdut.xmnib xdut.rst xdut.outb zero zero
+ xdut.xmpq xdut.qb xdut.q vddl vddl
+ xdut.xmnq xdut.qb xdut.q zero zero
+ xdut.xmpqb xdut.q xdut.qb vddl vddl
+ xdut.xmnqb xdut.q xdut.qb zero zero
+ xdut.xmns xdut.qb xdut.set zero zero
+ xdut.xmnr xdut.q xdut.rst zero zero
+ xdut.xmpo cmp xdut.qb vddl vddl
+ xdut.xmno cmp xdut.qb zero zero
+ xdut.xmpd xdut.cmpb xdut.q vddl vddl
+ xdut.xmnd xdut.cmpb xdut.q zero zero
+ xb.xn0 xb.net1 ckin zero zero
+ xb.xn1 clk xb.net1 zero zero
+ xb.xp1 clk xb.net1 vddl vddl
+ xb.xp0 xb.net1 ckin vddl vddl
+ xload.xn0 cmpb cmp zero zero
+ xload.xp0 cmpb cmp vddl vddl
+ )
save v(inp) v(inn) v(cmp) v(vddl) v(clk) v(ckin) v(cmpb) v(xb.net1) v(xdut.gp) v(xdut.gn) v(xdut.ckb) v(xdut.ckd)
+ v(xdut.dp) v(xdut.dn) v(xdut.tail) v(xdut.outa) v(xdut.outb) v(xdut.set) v(xdut.rst) v(xdut.q) v(xdut.qb) v(xdut.cmpb)
setplot const
* timeline (s): the replica current steps on at tson, CLK rises at tedge and stays high thi, CMP read at tread
let tson = 3n
let tedge = tson + 75n
let thi = 25n
let tread = tedge + 2 * thi
let tpre = tedge - 0.1n
let lo = -16m
let hi = 16m
let ok = 1
let k = -2
let vlo = 0
let vhi = 0
let drop = 0
let dpdn = 0
let lvmax = 0
set lvname = "none"
* one trial: power-up, then a decision at dv = mid; CMP read after the hold, the input difference just before the
* edge (results copied into the const plot, the transient's plot destroyed)
while k < 10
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
  alterparam tson = $&tson
  alterparam tedge = $&tedge
  alterparam thi = $&thi
  reset
  tran 20p $&tread 0 0.2n
  meas tran cm find v(cmp) at=$&tread
  meas tran vpm find v(inp) at=$&tpre
  meas tran vnm find v(inn) at=$&tpre
  meas tran vdm find v(vddl) at=$&tpre
  meas tran vdp find v(xdut.dp) at=$&tedge
  meas tran vdn find v(xdut.dn) at=$&tedge
  let zero = 0 * time
  * largest terminal-pair voltage of each lv device over the whole trial (trmax, device trname)
  let trmax = 0
  set trname = "none"
  let i = 1
  while i <= $#lv
    set i0 = "$&i"
    let j = i + 1
    set i1 = "$&j"
    let j = i + 2
    set i2 = "$&j"
    let j = i + 3
    set i3 = "$&j"
    let j = i + 4
    set i4 = "$&j"
    let d = v($lv[$i1])
    let g = v($lv[$i2])
    let s = v($lv[$i3])
    let b = v($lv[$i4])
    let pmax = vecmax(abs(d - g))
    set pr = "d-g"
    let x = vecmax(abs(d - s))
    if x > pmax
      let pmax = x
      set pr = "d-s"
    end
    let x = vecmax(abs(d - b))
    if x > pmax
      let pmax = x
      set pr = "d-b"
    end
    let x = vecmax(abs(g - s))
    if x > pmax
      let pmax = x
      set pr = "g-s"
    end
    let x = vecmax(abs(g - b))
    if x > pmax
      let pmax = x
      set pr = "g-b"
    end
    let x = vecmax(abs(s - b))
    if x > pmax
      let pmax = x
      set pr = "s-b"
    end
    if pmax > trmax
      let trmax = pmax
      set trname = "$lv[$i0] $pr"
    end
    let i = i + 5
  end
  set tp = $curplot
  setplot const
  let c = {$tp}.cm
  let vd = {$tp}.vpm - {$tp}.vnm
  let drop = {$tp}.vdm - {$tp}.vnm
  let half = {$tp}.vdm / 2
  let x = {$tp}.trmax
  if x > lvmax
    let lvmax = x
    set lvname = "$trname"
  end
  let x = abs({$tp}.vdp - {$tp}.vdn)
  if x > dpdn
    let dpdn = x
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
let dpdn_mv = 1000 * dpdn
let lv_pair_max_v = lvmax
echo "comp: worst lv device and terminal pair: $lvname"
print drop_mv
print vos_mv
print dpdn_mv
print lv_pair_max_v
if ok > 0.5
  print offset_pct
end
.endc
.end
