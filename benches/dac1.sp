* dac1: stage 1's DAC (bias_dac1) alone, as drawn when its layout is listed (its block configuration), over all 32
* codes with the half cell on. Its output is held at VCC - 1.0 V through a 0 V meter, about where the replica's hv
* PMOS diode holds it (vout31 0.86-1.18 V over the corners and crossings, dac bench); the loaded DAC, with the
* replica and stage 1 on it, is the dac bench's (benches/dac.sp). References as the IP expects them: IBIAS 50 uA x
* T / 300.15 K from VDDL with 300 kOhm beside it. D4..D0, H, EN from ideal sources through 1 kOhm.
* span_pct = 100 (I31 - I0)/(I31 + I0); lsb_pct = 100 ((I31 - I0)/31) / ((I31 + I0)/2). vdd, vddl from the corner.

VCC vcc 0 {vdd}
VDDL vddl 0 {vddl}
bibias vddl ibias I = 50u * (temper + 273.15) / 300.15
rbias vddl ibias 300k
VD0 d0s 0 0
VD1 d1s 0 0
VD2 d2s 0 0
VD3 d3s 0 0
VD4 d4s 0 0
VH hs 0 {vddl}
VEN ens 0 {vddl}
RD0 d0s d0 1k
RD1 d1s d1 1k
RD2 d2s d2 1k
RD3 d3s d3 1k
RD4 d4s d4 1k
RH hs h 1k
REN ens en 1k
xdut out ibias d4 d3 d2 d1 d0 h en vddl 0 bias_dac1
VM vo out 0
VOUT vo 0 {vdd - 1.0}

.control
set num_threads=1
op
let vddl_now = v(vddl)
setplot const
let vddl_v = op1.vddl_now
let icode = vector(32)
let k = 0
while k < 32
  let b0 = k - 2*floor(k/2)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b2 = floor(k/4) - 2*floor(k/8)
  let b3 = floor(k/8) - 2*floor(k/16)
  let b4 = floor(k/16)
  let v0 = b0 * vddl_v
  alter vd0 dc = $&v0
  let v1 = b1 * vddl_v
  alter vd1 dc = $&v1
  let v2 = b2 * vddl_v
  alter vd2 dc = $&v2
  let v3 = b3 * vddl_v
  alter vd3 dc = $&v3
  let v4 = b4 * vddl_v
  alter vd4 dc = $&v4
  op
  let iout = i(vm)
  set tp = $curplot
  setplot const
  let icode[k] = {$tp}.iout
  destroy $tp
  let k = k + 1
end
let i0 = icode[0]
let i31 = icode[31]
let i0_ua = 1e6 * i0
let i31_ua = 1e6 * i31
let span_pct = 100 * (i31 - i0) / (i31 + i0)
let lsb_pct = 100 * ((i31 - i0) / 31) / ((i31 + i0) / 2)
print i0_ua i31_ua
print span_pct
print lsb_pct
.endc
.end
