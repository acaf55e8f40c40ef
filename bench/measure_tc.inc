* box-method drift in ppm/K of i_ua over t_c, both in the current plot
let box_max = vecmax(i_ua)
let box_min = vecmin(i_ua)
let box_mean = mean(i_ua)
let temp_span = vecmax(t_c) - vecmin(t_c)
let tc_ppm = (box_max - box_min) / box_mean / temp_span * 1e6
