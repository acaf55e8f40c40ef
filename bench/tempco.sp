PYRCAL output current over temperature with the code held

.include held_code.inc

* Every run powers up from zero: VDDA and the output rise from 1 to 11 us.
vdda_source vdda_src 0 dc {vdd} pwl(0 0 1u 0 11u {vdd})
vout iout_src 0 dc 1.5 pwl(0 0 1u 0 11u 1.5)

.control
set num_threads=1
* a point is read 23 to 25 us after the start, 12 us after the ramp
set t_step = 10n
set t_settle = 25u
* largest step 5 ns: power-ups with 50 ns steps stopped with "timestep too
* small" at an npn while VDDA passed 0.7 to 1.2 V far more often than those
* with 4 or 5 ns steps (doc/failures.rst)
set t_max = 5n
set t_from = 23u
save i(vout) v(rext) v(xdut.vcmp)
.include trim_search.inc

.include sweep_temp.inc
.include measure_tc.inc

echo "tc_ppm = $&tc_ppm"
echo "code = $&code"
echo "i_mean_ua = $&box_mean"

* every point of the sweep, for the datasheet curve
let point = 0
while point < length(i_ua)
  let i_point_ua = i_ua[point]
  let t_point_c = t_c[point]
  if point < 10
    set label = "0$&point"
  else
    set label = "$&point"
  end
  echo "t_t{$label}_c = $&t_point_c"
  echo "iout_t{$label}_ua = $&i_point_ua"
  let point = point + 1
end
.endc
.end
