* dac: bias_dac1 over all 32 codes with the half cell on, loaded by its replica cell (replica1: the hv PMOS mirror,
* Q_ref and R_feed), whose VB feeds stage 1's bases (lna_stage1 through its base feed bb_feed; collectors on VCC
* through cc_feed, cascode bases from vcas_bias through vcas_feed), so Q_ref carries I_dac less the real base currents.
* References as the IP expects them, proportional to absolute temperature (a constant-gm reference):
* I(T) = I(27 C) (T + 273.15) / 300.15: IBIAS 50 uA at 27 C from VDDL with 300 kOhm beside it (one DAC's third of
* the fixture's 150 uA and 100 kOhm), IREF1 1 mA at 27 C into replica1's REF with 100 kOhm beside it, as
* benches/lna_fixture.inc draws them.
* D4..D0, H, EN: from sources through 1 kOhm into kit sg13g2_buf_1 gates on VDDL (the logic's output stage).
* Codes 0 to 31 in turn, each one .op started from the last code's solution (the code sources are altered, not
* re-parsed: a fresh start failed to converge at code 31 at slow_hot, where the replica saturates); I_out is read on
* the 0 V meter in the OUT lead.
* span_pct = 100 (I31 - I0)/(I31 + I0); lsb_pct = 100 ((I31 - I0)/31) / ((I31 + I0)/2), half cell on.
* Compliance: at code 31 the bench prints the smallest lv unit drain voltage and hv cascode Vds (slow_cold is the
* corner that shows it). Also printed: stage 1's current at codes 0 and 31 against its target 8 I_REF (the reach).
* vdd and vddl come from the corner.

VCC vcc 0 {vdd}
VDDL vddl 0 {vddl}

* bias and reference currents through real source impedances, PTAT
bibias vddl ibias I = 50u * (temper + 273.15) / 300.15
rbias vddl ibias 300k
biref1 ref 0 I = 1m * (temper + 273.15) / 300.15
rref1 ref 0 100k

* logic inputs: sources through 1 kOhm into kit buffers on VDDL
VD0 d0s 0 0
VD1 d1s 0 0
VD2 d2s 0 0
VD3 d3s 0 0
VD4 d4s 0 0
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

* load: the replica cell and, on its VB, stage 1 (base current), with the feeds of the chain
VM pd out 0
xrep pd vb sense ref vcc vddl 0 replica1
xbf vb vbt 0 bb_feed
xst vbt vbt c1 c1 vc1 vss_st lna_stage1
* the stage's tail on a 0 V meter: stage 1's Q1 collector current is its tail current less its base current
vmt vss_st 0 0
xcf vcc c1 0 cc_feed
xvb vcasl vcc en 0 vcas_bias
xvf vcasl vc1 0 vcas_feed

.control
set num_threads=1
save v(vddl) i(vm) v(out) v(xrep.eref) v(xdut.s4) v(xdut.s3) v(xdut.sbase) v(xdut.s0) v(xdut.sh) @biref1[i] v(ref)
+ i(vmt) l.xbf.lr#branch
op
let vddl_now = v(vddl)
setplot const
let vddl_v = op1.vddl_now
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
  let vs = vector(5)
  let vs[0] = v(xdut.s4)
  let vs[1] = v(xdut.s3)
  let vs[2] = v(xdut.sbase)
  let vs[3] = v(xdut.s0)
  let vs[4] = v(xdut.sh)
  let slo = vecmin(vs)
  let shi = vecmax(vs)
  let vo = v(out)
  let ve = v(xrep.eref)
  let ist = i(vmt) - l.xbf.lr#branch
  let itg = 8 * (@biref1[i] + v(ref) / 100e3)
  set tp = $curplot
  setplot const
  let icode[k] = {$tp}.iout
  if k = 0
    let stage_ma_0 = 1000 * {$tp}.ist
  end
  if k = 31
    let stage_ma_31 = 1000 * {$tp}.ist
    let target_ma = 1000 * {$tp}.itg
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
* the transfer, all 32 codes, into a file of the run folder for the datasheet's plot (not a figure)
let icode_ua = 1e6 * icode
print icode_ua > dac_transfer.txt
let i31_ua = 1e6 * i31
print i0_ua i31_ua
print dnl_max_lsb
print step_min_lsb
print vout31
print vqe31
print stage_ma_0 stage_ma_31 target_ma
print vlvmin
print vcmin
print span_pct
print lsb_pct
.endc
.end
