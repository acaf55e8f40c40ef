* change of the vector iout per volt of VDDA from 3.0 to 3.6 V, in % of the 3.3 V value
* (the sweep runs a step past 3.6 V, since a point at its very end can be missed)
meas dc line_low find iout at=3.0
meas dc line_high find iout at=3.6
meas dc line_mid find iout at=3.3
let line_pct_per_v = abs(line_high - line_low) / line_mid / 0.6 * 100
