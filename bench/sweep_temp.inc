* IOUT at 11 temperatures, -40 C to 85 C in 12.5 K steps. Each point is a
* power-up transient from zero (uic) up to t_settle, read as the mean of i(vout)
* from t_from on; the caller sets t_step, t_settle, t_max and t_from.
* The results are i_ua over t_c in the plot named by sweep_plot, which is left
* as the current plot.
let i_ua = vector(11)
let t_c = vector(11)
set sweep_plot = $curplot
let point = 0
foreach t -40 -27.5 -15 -2.5 10 22.5 35 47.5 60 72.5 85
  option temp = $t
  tran $t_step $t_settle 0 $t_max uic
  set point_plot = $curplot
  * a power-up that stopped must not be read as an empty window
  let t_last = time[length(time) - 1]
  let t_need = $t_settle
  if t_last lt t_need * 0.999
    echo "Error: the power-up at $t C stopped at $&t_last s"
  end
  meas tran i_point avg i(vout) from=$t_from to=$t_settle
  setplot $sweep_plot
  let i_ua[point] = {$point_plot}.i_point * 1e6
  let t_c[point] = $t
  let point = point + 1
  destroy $point_plot
end
