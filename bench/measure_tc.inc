* box-method drift in ppm/K over two sweeps that start at the same temperature,
* cold_ua over cold_t in plot $cold_plot and hot_ua over hot_t in the current plot
let cold_max = vecmax({$cold_plot}.cold_ua)
let cold_min = vecmin({$cold_plot}.cold_ua)
let hot_max = vecmax(hot_ua)
let hot_min = vecmin(hot_ua)
let box_max = (cold_max + hot_max + abs(cold_max - hot_max)) / 2
let box_min = (cold_min + hot_min - abs(cold_min - hot_min)) / 2
let cold_points = length({$cold_plot}.cold_ua)
let hot_points = length(hot_ua)
let box_mean = (mean({$cold_plot}.cold_ua) * cold_points + mean(hot_ua) * hot_points) / (cold_points + hot_points)
let temp_span = vecmax(hot_t) - vecmin({$cold_plot}.cold_t)
let tc_ppm = (box_max - box_min) / box_mean / temp_span * 1e6
