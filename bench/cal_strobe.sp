PYRCAL calibration with the sense and replica nodes read at each strobe

.include ../spice/pyrcal.sp

.param ramp_end=10u t_reset=10.2u t_stop=36u

* supplies through their source resistance, as in the cal bench
vdda_source vdda_src 0 pwl(0 0 {ramp_end} {vdd})
rdda vdda_src vdda 1
vddd_source vddd_src 0 pwl(0 0 1u {vddd})
rddd vddd_src vddd 1
cdda vdda 0 100p
cddd vddd 0 100p

* nodes of the search, added to those of the calibration
.control
save v(xdut.xanalog.sense) v(xdut.xanalog.vref) v(xdut.xanalog.vcmp)
.endc

.include cal_common.inc

* Each figure is read where the strobe rises at the logic's pin, a few ns
* before the comparator sees it through the level-up.
.control
let half = vddd_v / 2
let t_previous = 0
let strobe = 1
while strobe < 7
  let bit = 6 - strobe
  set label = "$&bit"
  meas tran t_strobe_s when v(xdut.strobe)=$&half rise=$&strobe
  * a failed meas keeps the last strobe's time
  if t_strobe_s le t_previous
    echo "Error: no strobe for bit $&bit"
  end
  let t_previous = t_strobe_s
  meas tran sense_v find v(xdut.xanalog.sense) at=$&t_strobe_s
  meas tran vref_v find v(xdut.xanalog.vref) at=$&t_strobe_s
  meas tran rext_v find v(rext) at=$&t_strobe_s
  meas tran vcmp_v find v(xdut.xanalog.vcmp) at=$&t_strobe_s
  meas tran iout_a find i(vout) at=$&t_strobe_s
  let sense_mv = (sense_v - vref_v) * 1e3
  let rext_mv = (rext_v - vcmp_v) * 1e3
  let iout_ua = iout_a * 1e6
  let t_us = (t_strobe_s - ramp_end_s) * 1e6
  let trial = 0
  let weight = 1
  foreach line 0 1 2 3 4 5
    meas tran level find v(trim$line) at=$&t_strobe_s
    let trial = trial + weight * (level gt half)
    let weight = weight * 2
  end
  echo "t_b{$label}_us = $&t_us"
  echo "code_b{$label} = $&trial"
  echo "sense_b{$label}_mv = $&sense_mv"
  echo "rext_b{$label}_mv = $&rext_mv"
  echo "rext_b{$label}_v = $&rext_v"
  echo "iout_b{$label}_ua = $&iout_ua"
  let strobe = strobe + 1
end

* the held code, over the same window as i_out_ua
meas tran sense_v avg v(xdut.xanalog.sense) from=$&t_begin to=$&t_end
meas tran vref_v avg v(xdut.xanalog.vref) from=$&t_begin to=$&t_end
let sense_mv = (sense_v - vref_v) * 1e3
echo "sense_done_mv = $&sense_mv"
.endc
.end
