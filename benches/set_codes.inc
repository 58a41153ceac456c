* set_codes.inc: drive the code sources from vectors c1 c2 c3 (const plot) and turn the half cells on
* (.control lines).
let b = 4
let p = 16
while b >= 0
  let v1 = (floor(c1 / p) % 2) * vddl_v
  let v2 = (floor(c2 / p) % 2) * vddl_v
  let v3 = (floor(c3 / p) % 2) * vddl_v
  alter vd1$&b dc = $&v1
  alter vd2$&b dc = $&v2
  alter vd3$&b dc = $&v3
  let b = b - 1
  let p = p / 2
end
alter vh1 dc = $&vddl_v
alter vh2 dc = $&vddl_v
alter vh3 dc = $&vddl_v
