* Calibration record for the datasheet curve, after the measurement of cal_common.inc
* Every 0.25 us from the end of the ramp to DONE + 1 us: V(REXT), the code on
* the trim lines and DONE. The waveforms are put on an even 1 ns grid first, so
* the samples are read by index; a meas for each would print 700 more lines.

.control
set cal_plot = $curplot
linearize v(rext) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
let grid_step = time[1] - time[0]
let record_step = 0.25u
let record_points = floor(({$cal_plot}.t_end - ramp_end_s) / record_step) + 1
let half = vddd_v / 2

echo "record_points = $&record_points"
let point = 0
while point < record_points
  let time_point = ramp_end_s + point * record_step
  let index = floor(time_point / grid_step + 0.5)
  let time_point_us = time[index] * 1e6
  let vrext_point_v = v(rext)[index]
  let code_point = (v(trim0)[index] gt half) + 2 * (v(trim1)[index] gt half) + 4 * (v(trim2)[index] gt half) + 8 * (v(trim3)[index] gt half) + 16 * (v(trim4)[index] gt half) + 32 * (v(trim5)[index] gt half)
  let done_point = v(done)[index] gt half
  if point < 10
    set label = "00$&point"
  else
    if point < 100
      set label = "0$&point"
    else
      set label = "$&point"
    end
  end
  echo "time_s{$label}_us = $&time_point_us"
  echo "vrext_s{$label}_v = $&vrext_point_v"
  echo "code_s{$label} = $&code_point"
  echo "done_s{$label} = $&done_point"
  let point = point + 1
end
.endc
