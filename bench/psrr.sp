PYRCAL output current under 50 mV of supply ripple at 1 MHz

.include held_code.inc

vdda_source vdda_src 0 dc {vdd} sin({vdd} 0 1meg)
vout iout_src 0 dc 1.5

.control
set num_threads=1
* The whole circuit has no DC operating point that gmin or source stepping finds,
* so each one is taken from 30 us of transient with the supplies on from t = 0.
optran 0 0 0 100n 30u 0
.include trim_search.inc

* ripple on VDDA from the held operating point
alter @vdda_source[sin] = [ $&vdda_v 0.05 1meg 0 0 0 ]
save i(vout) v(vdda)
tran 2n 5u 0 5n
.include measure_ripple.inc

echo "ripple_pct = $&ripple_pct"
echo "code = $&code"
.endc
.end
