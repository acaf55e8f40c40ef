* half the peak-to-peak swing of i(vout) from ripple_from to ripple_to, in %
* of its mean; the caller sets both times as vectors
meas tran ripple_max max i(vout) from=$&ripple_from to=$&ripple_to
meas tran ripple_min min i(vout) from=$&ripple_from to=$&ripple_to
meas tran ripple_avg avg i(vout) from=$&ripple_from to=$&ripple_to
let ripple_pct = (ripple_max - ripple_min) / 2 / abs(ripple_avg) * 100
