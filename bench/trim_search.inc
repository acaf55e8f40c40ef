* Trim search as the logic makes it, keeping a bit while V(REXT) > VCMP.
* Each trial is a power-up transient from zero (uic) with the trial code held,
* read at its end: the whole circuit has no DC operating point that ngspice
* finds by itself. The caller sets t_step, t_settle and t_max.
alter vrep_en dc = $&vddd_v
let code = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  alter vtrim$bit dc = $&vddd_v
  tran $t_step $t_settle 0 $t_max uic
  let last = length(v(rext)) - 1
  let above = v(rext)[last] - v(xdut.vcmp)[last]
  if above gt 0
    let code = code + weight
  else
    alter vtrim$bit dc = 0
  end
  let weight = weight / 2
end
alter vrep_en dc = 0
