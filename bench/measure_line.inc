* change of i(vout) per volt of VDDA from 3.0 to 3.6 V, in % of the 3.3 V value,
* read on a slow rising ramp of v(vdda_src)
meas tran line_low find i(vout) when v(vdda_src)=3.0 rise=1
meas tran line_mid find i(vout) when v(vdda_src)=3.3 rise=1
meas tran line_high find i(vout) when v(vdda_src)=3.6 rise=1
let line_pct_per_v = abs(line_high - line_low) / line_mid / 0.6 * 100
