* dac: bias_dac1 over all 32 codes with the half cell on, loaded by its replica cell (replica1: the hv PMOS mirror,
* Q_ref and R_feed), whose VB feeds stage 1's bases (lna_stage1 through its base feed bb_feed; collectors on VCC
* through cc_feed, cascode bases from vcas_bias through vcas_feed), so Q_ref carries I_dac less the real base currents.
* References as the IP expects them, proportional to absolute temperature (a constant-gm reference):
* I(T) = I(27 C) (T + 273.15) / 300.15: IBIAS 50 uA at 27 C from VDDL with 300 kOhm beside it (one DAC's third of
* the fixture's 150 uA and 100 kOhm), IREF1 1 mA at 27 C into replica1's REF with 100 kOhm beside it, as
* benches/lna_fixture.inc draws them.
* D4..D0, H, EN: from sources through 1 kOhm into kit sg13g2_buf_1 gates on VDDL (the logic's output stage).
* Codes 0 to 31 in one DC sweep of the code source VK (0 to 31 V, step 1): each bit's source BDb is bit b of that
* code times VDDL, so every code's operating point starts from the last code's solution (a fresh start failed to
* converge at code 31 at slow_hot, where the replica saturates; 33 .op runs after `alter`, as this bench first had
* them, each restarted from the initial guess and fell back to gmin stepping: 46 s of CPU against 10 s for the same
* currents, slow_hot, nominal sample); I_out is read on the 0 V meter in the OUT lead. The codes that the buffers
* deliver are read back from their outputs: a code that differs from the swept one voids the run.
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

* logic inputs: sources through 1 kOhm into kit buffers on VDDL; the code bits from the swept code VK (V = code;
* 0.25 V of guard so that floor() sees each whole code)
VK kc 0 0
BD0 d0s 0 V = {vddl} * (floor((v(kc) + 0.25) / 1) - 2 * floor((v(kc) + 0.25) / 2))
BD1 d1s 0 V = {vddl} * (floor((v(kc) + 0.25) / 2) - 2 * floor((v(kc) + 0.25) / 4))
BD2 d2s 0 V = {vddl} * (floor((v(kc) + 0.25) / 4) - 2 * floor((v(kc) + 0.25) / 8))
BD3 d3s 0 V = {vddl} * (floor((v(kc) + 0.25) / 8) - 2 * floor((v(kc) + 0.25) / 16))
BD4 d4s 0 V = {vddl} * (floor((v(kc) + 0.25) / 16) - 2 * floor((v(kc) + 0.25) / 32))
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
+ i(vmt) l.xbf.lr#branch v(kc) v(d0) v(d1) v(d2) v(d3) v(d4)
dc vk 0 31 1
* the codes that the buffers delivered, read back from their outputs (a check of the bit sources)
let kread = (v(d0) gt vddl / 2) + 2 * (v(d1) gt vddl / 2) + 4 * (v(d2) gt vddl / 2) + 8 * (v(d3) gt vddl / 2)
+ + 16 * (v(d4) gt vddl / 2)
let kerr = vecmax(abs(kread - v(kc)))
let iout = i(vm)
* stage 1's Q1 collector current: its tail current less its base current (the base feed's route branch)
let ist = i(vmt) - l.xbf.lr#branch
let itg = 8 * (@biref1[i] + v(ref) / 100e3)
let vs = vector(5)
let vs[0] = v(xdut.s4)[31]
let vs[1] = v(xdut.s3)[31]
let vs[2] = v(xdut.sbase)[31]
let vs[3] = v(xdut.s0)[31]
let vs[4] = v(xdut.sh)[31]
let slo = vecmin(vs)
let shi = vecmax(vs)
let vo = v(out)[31]
let ve = v(xrep.eref)[31]
let ist0 = ist[0]
let ist31 = ist[31]
let itg31 = itg[31]
set tp = $curplot
setplot const
let kerr = {$tp}.kerr
if kerr > 0
  echo "error: the code bits read back from the buffers differ from the swept code"
end
let icode = {$tp}.iout
let stage_ma_0 = 1000 * {$tp}.ist0
let stage_ma_31 = 1000 * {$tp}.ist31
let target_ma = 1000 * {$tp}.itg31
let vlvmin = {$tp}.slo
let vcmin = {$tp}.vo - {$tp}.shi
let vout31 = {$tp}.vo
let vqe31 = {$tp}.ve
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
