* IOUT from 25 C down to -40 C and up to 85 C in 5 K steps. Each point is a
* power-up transient from zero (uic) up to t_settle, read as the mean of i(vout)
* from t_from on; the caller sets t_step, t_settle, t_max and t_from.
* The results are cold_ua over cold_t and hot_ua over hot_t, both in the plot
* named by cold_plot, which is left as the current plot.
let cold_ua = vector(14)
let cold_t = vector(14)
let hot_ua = vector(13)
let hot_t = vector(13)
set cold_plot = $curplot
let point = 0
foreach t 25 20 15 10 5 0 -5 -10 -15 -20 -25 -30 -35 -40 25 30 35 40 45 50 55 60 65 70 75 80 85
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
  setplot $cold_plot
  if point lt 14
    let cold_ua[point] = {$point_plot}.i_point * 1e6
    let cold_t[point] = $t
  else
    let hot_ua[point - 14] = {$point_plot}.i_point * 1e6
    let hot_t[point - 14] = $t
  end
  let point = point + 1
  destroy $point_plot
end
