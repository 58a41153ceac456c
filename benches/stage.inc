* The body of the stage benches (benches/stage1.sp: lna_stage1; benches/stage.sp: lna_stage): one stage cell,
* instance xs, as drawn when its layout is listed, as a differential two-port from 100 to 200 GHz; stage.raw
* holds its S-parameters, from which the post takes its maximum available gain at 140 GHz (the maximum stable
* gain where K <= 1), the figure the chain's gain budget is made of (docs/tuning.md, per-stage runs).
* The calling deck gives the instance and node itg, the stage's target current as a voltage (the PTAT
* reference: its 27 C current x T / 300.15 K, 1 mA an instance at 27 C).
* Bias ideal, as the IP sets it: the stage current set by a bounded Newton search (6 steps) on the base voltage
* and read at the collector supply; VCAS 60 mV under VCC (vcas_bias); bases through 1 uH from the base source,
* collectors through 1 uH from VCC.
* Ports: ideal differential couplers (a VCVS senses V(p) - V(n), two CCCS put the port current into p and out of
* n), 100 Ohm, so the two-port is the stage's differential mode alone. vdd comes from the corner.
vcc vccn 0 {vdd}
vcas vcasn 0 {vdd - 0.06}
vb vbn 0 0.95
lbp vbn bp 1u
lbn vbn bn 1u
lcp vccn cp 1u
lcn vccn cn 1u
vp1 pa 0 dc 0 ac 1 portnum 1 z0 100
vp2 pb 0 dc 0 ac 0 portnum 2 z0 100
cpa pa xa 1u
ea xa 0 value={v(bp) - v(bn)}
fap 0 bp ea 1
fan bn 0 ea 1
cpb pb xb 1u
eb xb 0 value={v(cp) - v(cn)}
fbp 0 cp eb 1
fbn cn 0 eb 1
ritg itg 0 1meg
.control
set filetype=binary
op
let tg = v(itg)
setplot const
let target = op1.tg
let vbv = 0.95
let k = 0
while k < 6
  alter vb dc = $&vbv
  op
  let itot = -i(vcc)
  let vbv = vbv + (target - itot) * 0.33 / target
  setplot const
  let k = k + 1
end
alter vb dc = $&vbv
op
let istage = -i(vcc)
print istage
setplot const
print target
sp lin 101 100G 200G
write stage.raw s_1_1 s_2_1 s_1_2 s_2_2
.endc
