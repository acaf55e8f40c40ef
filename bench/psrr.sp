PYRCAL output current under 50 mV of supply ripple at 1 MHz

.include held_code.inc

.control
set num_threads=1
.include trim_search.inc

* ripple on VDDA from the held operating point
let ripple_top = vdda_v + 0.05
alter @vdda_source[sin] = [ $&vdda_v 0.05 1meg 0 0 0 ]
save i(vout) v(vdda)
tran 2n 5u 0 5n
meas tran i_max max i(vout) from=2u to=5u
meas tran i_min min i(vout) from=2u to=5u
meas tran i_avg avg i(vout) from=2u to=5u
let ripple_pct = (i_max - i_min) / 2 / abs(i_avg) * 100

echo "ripple_pct = $&ripple_pct"
echo "code = $&code"
.endc
.end
