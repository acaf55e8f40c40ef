* box-method drift of the vector iout_ua over the swept temperature, in ppm/K
let temp_span = vecmax("temp-sweep") - vecmin("temp-sweep")
let tc_ppm = (vecmax(iout_ua) - vecmin(iout_ua)) / mean(iout_ua) / temp_span * 1e6
