* IOUT from 25 C down to -40 C and up to 85 C, each sweep starting from the
* operating point at 25 C, since a sweep that starts cold can find another state
dc temp 25 -40 -5
let cold_ua = i(vout) * 1e6
let cold_t = "temp-sweep"
set cold_plot = $curplot
dc temp 25 85 5
let hot_ua = i(vout) * 1e6
let hot_t = "temp-sweep"
