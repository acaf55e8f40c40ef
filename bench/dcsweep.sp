PYRCAL line regulation and output compliance at code 32

.include held_code.inc

* Both sweeps are slow ramps in one transient, since DC sweeps of the whole
* self-biased circuit lose the operating point. The circuit powers up from zero
* between 1 and 11 us and settles; VDDA ramps first with the output at 1.5 V, then the
* output ramps at the corner supply.
vdda_source vdda_src 0 pwl(0 0 1u 0 11u 2.95 20u 2.95 60u 3.65 62u {vdd})
vout iout_src 0 pwl(0 0 1u 0 11u 1.5 65u 1.5 66u 0.45 70u 0.45 110u {vdd - 0.75})

.control
set num_threads=1
save i(vout) v(vdda_src) v(iout_src)
tran 5n 110u 0 50n uic
.include measure_line.inc
let v_top = vdda_v - 0.8
.include measure_compliance.inc

echo "line_pct_per_v = $&line_pct_per_v"
echo "compliance_pct = $&compliance_pct"

* 13 points of each sweep, for the datasheet curves
* IOUT goes out through print, which keeps the seven digits of meas (10 pA)
* where echo keeps six (0.1 nA). The output sweep moves IOUT by under 1 nA.
set numdgt = 9
* VDDA from 3.0 to 3.6 V on its ramp, output at 1.5 V
let point = 0
while point < 13
  let vdda_point_v = 3.0 + point * 0.05
  meas tran iout_point find i(vout) when v(vdda_src)=$&vdda_point_v rise=1
  if point < 10
    set label = "0$&point"
  else
    set label = "$&point"
  end
  echo "vdda_line{$label}_v = $&vdda_point_v"
  let iout_line{$label}_ua = iout_point * 1e6
  print iout_line{$label}_ua
  let point = point + 1
end

* output from 0.5 V to v_top on its last ramp, VDDA at the corner
let point = 0
while point < 13
  let vout_point_v = 0.5 + point * (v_top - 0.5) / 12
  meas tran iout_point find i(vout) when v(iout_src)=$&vout_point_v rise=last
  if point < 10
    set label = "0$&point"
  else
    set label = "$&point"
  end
  echo "vout_compliance{$label}_v = $&vout_point_v"
  let iout_compliance{$label}_ua = iout_point * 1e6
  print iout_compliance{$label}_ua
  let point = point + 1
end
.endc
.end
