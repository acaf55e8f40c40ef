* DC trim search as the logic makes it, keeping a bit while V(REXT) > VCMP
alter vrep_en dc = $&vddd_v
let code = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  alter vtrim$bit dc = $&vddd_v
  op
  let above = v(rext) - v(xdut.vcmp)
  if above gt 0
    let code = code + weight
  else
    alter vtrim$bit dc = 0
  end
  let weight = weight / 2
end
alter vrep_en dc = 0
