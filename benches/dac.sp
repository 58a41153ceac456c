* dac: bias_dac1 over all 32 codes with the half cell on, loaded by its mirror and Q_ref.
* Load (until the replica cell exists, built here from kit devices the same way): OUT is the drain of a
* diode-connected sg13_hv_pmos (W 160u L 0.5u: at W 20u the 0.65 mA of code 31 pulls OUT down to 0.37 V at tt,
* collapsing the cascodes) on VCC = {vdd}; its mirror twin feeds a diode-connected npn13G2 (Q_ref)
* whose rppd emitter resistor drops ~0.3 V at mid-scale. IBIAS: 50 uA from VCC through a 10 MOhm source impedance.
* D4..D0, H, EN: from sources through 1 kOhm into kit sg13g2_buf_1 gates on VDDL (the logic's output stage).
* Each code is one .op (a fresh operating point after reset); I_out is read on the 0 V meter in the OUT lead.
* span_pct = 100 (I31 - I0)/(I31 + I0); lsb_pct = 100 ((I31 - I0)/31) / ((I31 + I0)/2), half cell on.
* Compliance: at code 31 the bench prints the smallest lv unit drain voltage and hv cascode Vds (slow_cold is the
* corner that shows it). vdd and vddl come from the corner.

.param c0 = 0
.param c1 = 0
.param c2 = 0
.param c3 = 0
.param c4 = 0

VCC vcc 0 {vdd}
VDDL vddl 0 {vddl}

* bias current into IBIAS through a real source impedance
IB vcc ibias 50u
RB vcc ibias 10meg

* logic inputs: sources through 1 kOhm into kit buffers on VDDL
VD0 d0s 0 {c0*vddl}
VD1 d1s 0 {c1*vddl}
VD2 d2s 0 {c2*vddl}
VD3 d3s 0 {c3*vddl}
VD4 d4s 0 {c4*vddl}
VH hs 0 {vddl}
VEN ens 0 {vddl}
RD0 d0s d0i 1k
RD1 d1s d1i 1k
RD2 d2s d2i 1k
RD3 d3s d3i 1k
RD4 d4s d4i 1k
RH hs hi 1k
REN ens eni 1k
xb0 d0 d0i vddl 0 sg13g2_buf_1
xb1 d1 d1i vddl 0 sg13g2_buf_1
xb2 d2 d2i vddl 0 sg13g2_buf_1
xb3 d3 d3i vddl 0 sg13g2_buf_1
xb4 d4 d4i vddl 0 sg13g2_buf_1
xbh h hi vddl 0 sg13g2_buf_1
xbe en eni vddl 0 sg13g2_buf_1

xdut out ibias d4 d3 d2 d1 d0 h en vddl 0 bias_dac1

* load: hv PMOS mirror on VCC into Q_ref (diode-connected npn13G2) over an rppd emitter resistor (~600 Ohm)
VM pd out 0
XMPD pd pd vcc vcc sg13_hv_pmos w=160u l=0.5u ng=16 m=1
XMPM qc pd vcc vcc sg13_hv_pmos w=160u l=0.5u ng=16 m=1
XQ qc qc qe 0 npn13G2 Nx=1
XRE qe 0 0 rppd w=2e-6 l=3.6e-6 m=1 b=0

.control
set num_threads=1
save i(vm) v(out) v(qe) v(xdut.s4) v(xdut.s3) v(xdut.sbase) v(xdut.s0) v(xdut.sh)
setplot const
let icode = vector(32)
let k = 0
let vlvmin = 10
let vcmin = 10
while k < 32
  let b0 = k - 2*floor(k/2)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b2 = floor(k/4) - 2*floor(k/8)
  let b3 = floor(k/8) - 2*floor(k/16)
  let b4 = floor(k/16)
  alterparam c0 = $&b0
  alterparam c1 = $&b1
  alterparam c2 = $&b2
  alterparam c3 = $&b3
  alterparam c4 = $&b4
  reset
  op
  let iout = i(vm)
  let vs = vector(5)
  let vs[0] = v(xdut.s4)
  let vs[1] = v(xdut.s3)
  let vs[2] = v(xdut.sbase)
  let vs[3] = v(xdut.s0)
  let vs[4] = v(xdut.sh)
  let slo = vecmin(vs)
  let shi = vecmax(vs)
  let vo = v(out)
  let ve = v(qe)
  set tp = $curplot
  setplot const
  let icode[k] = {$tp}.iout
  if k = 31
    let vlvmin = {$tp}.slo
    let vcmin = {$tp}.vo - {$tp}.shi
    let vout31 = {$tp}.vo
    let vqe31 = {$tp}.ve
  end
  destroy $tp
  let k = k + 1
end
let i0 = icode[0]
let i31 = icode[31]
let span_pct = 100 * (i31 - i0) / (i31 + i0)
let lsb_pct = 100 * ((i31 - i0) / 31) / ((i31 + i0) / 2)
* differential non-linearity, in LSB, over the 31 steps
let steps = icode[1,31] - icode[0,30]
let lsb = (i31 - i0) / 31
let dnl_max_lsb = vecmax(abs(steps / lsb - 1))
let step_min_lsb = vecmin(steps / lsb)
let i0_ua = 1e6 * i0
let i31_ua = 1e6 * i31
print i0_ua i31_ua
print dnl_max_lsb
print step_min_lsb
print vout31
print vqe31
print vlvmin
print vcmin
print span_pct
print lsb_pct
.endc
.end
