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
  * a trial that stopped must not be decided on its last point
  let t_last = time[last]
  let t_need = $t_settle
  if t_last lt t_need * 0.999
    echo "Error: the power-up of bit $bit stopped at $&t_last s"
  end
  let above = v(rext)[last] - v(xdut.vcmp)[last]
  if above gt 0
    let code = code + weight
  else
    alter vtrim$bit dc = 0
  end
  let weight = weight / 2
end
alter vrep_en dc = 0
