* trim.inc: the DC trim search of the AC benches (.control lines, included inside .control).
* The same successive approximation as the logic: all three stages at once, bit 4 to 0, set the trial bit,
* solve the operating point, keep the bit where the stage is at or below target (SENSE >= REF), clear it
* where above; then the half-LSB cell on (the rounding of the logic). Codes end in c1 c2 c3 (const plot).
* set_codes.inc applies codes c1 c2 c3 and the half cells.
op
let vddl_now = v(vddl)
setplot const
let vddl_v = op1.vddl_now
let c1 = 0
let c2 = 0
let c3 = 0
let w = 16
while w >= 1
  let t1 = c1 + w
  let t2 = c2 + w
  let t3 = c3 + w
  let b = 4
  let p = 16
  while b >= 0
    let on1 = floor(t1 / p) % 2
    let on2 = floor(t2 / p) % 2
    let on3 = floor(t3 / p) % 2
    let v1 = on1 * vddl_v
    let v2 = on2 * vddl_v
    let v3 = on3 * vddl_v
    alter vd1$&b dc = $&v1
    alter vd2$&b dc = $&v2
    alter vd3$&b dc = $&v3
    let b = b - 1
    let p = p / 2
  end
  op
  if v(xdut.sense1) >= v(iref1)
    let c1 = t1
  end
  if v(xdut.sense2) >= v(iref2)
    let c2 = t2
  end
  if v(xdut.sense3) >= v(iref3)
    let c3 = t3
  end
  let w = w / 2
end
