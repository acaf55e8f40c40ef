* half the peak-to-peak swing of i(vout) from 2 to 5 us, in % of its mean
meas tran ripple_max max i(vout) from=2u to=5u
meas tran ripple_min min i(vout) from=2u to=5u
meas tran ripple_avg avg i(vout) from=2u to=5u
let ripple_pct = (ripple_max - ripple_min) / 2 / abs(ripple_avg) * 100
