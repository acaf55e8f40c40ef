* Held-code run for the model's figures. The caller sets code_held, the
* times t_up and t_a to t_g (.param), and dv, the supply step of the line figure.

.include held_code.inc
.csparam code_held={code_held}
.csparam t_a={t_a}
.csparam t_b={t_b}
.csparam t_c={t_c}
.csparam t_d={t_d}
.csparam t_e={t_e}
.csparam t_f={t_f}
.csparam t_g={t_g}
.csparam dv={dv}

* VDDA: the core starts at 2.75 V, below the supply-good trip at every corner.
* The trip is crossed at 0.02 V/us both ways, because the supply-good
* comparator lags by about 1 us near its threshold: at 0.1 V/us it read 3.04 V
* at tt, against 2.9 V on the start-up bench's 1 ms ramp.
vdda_source vdda_src ripple_a dc {vdd}
+ pwl(0 0 1u 0 6u 2.75 12u 2.75 23.5u 2.98 {t_up} {vdd} {t_c} {vdd} {t_c + 1u} {vdd + dv}
+ {t_e} {vdd + dv} {t_g} 3.0 {t_f} 2.75)

* 50 mV at 1 MHz for exactly four periods: the second source cancels the first
vripple_a ripple_a ripple_b dc 0 sin(0 0.05 1meg {t_d})
vripple_b ripple_b 0 dc 0 sin(0 -0.05 1meg {t_d + 4u})

* output at 1.5 V, then 2.0 V from t_b
vout iout_src 0 dc 1.5 pwl(0 0 1u 0 6u 1.5 {t_b} 1.5 {t_b + 0.2u} 2.0)

.control
set num_threads=1

* the held code on the trim lines
let k = 0
while k < 6
  let bit = floor(code_held / 2^k) - 2 * floor(code_held / 2^(k + 1))
  let level = bit * vddd_v
  alter vtrim$&k dc = $&level
  let k = k + 1
end

* replica on until t_a
let rep_off = t_a + 1n
alter @vrep_en[pwl] = [ 0 $&vddd_v $&t_a $&vddd_v $&rep_off 0 ]

save v(vdda) v(rext) v(ready) i(vout) v(xdut.vref) v(xdut.vcmp) v(xdut.sense) v(xdut.xstartup.sgood) v(xdut.xstartup.det)
* The 10 ns largest step reads the figures of 5 ns within 2e-4 in about 70%
* of the time. Keep it well below 50 ns, where power-ups have stopped at an npn.
tran 10n $&t_f 0 10n uic
let t_last = time[length(time) - 1]
if t_last lt t_f * 0.999
  echo "Error: the held-code run stopped at $&t_last s"
end

* start-up: core, supply good and ready on the way up
* ready is read from the plateau on, past the level-down's power-up glitch
meas tran t_core when v(xdut.xstartup.det)=1.0 rise=1
meas tran core_on_v find v(vdda) at=t_core
meas tran t_good when v(xdut.xstartup.sgood)=1.4 rise=1 from=12u
meas tran good_rise_v find v(vdda) at=t_good
let ready_level = vddd_v / 2
meas tran t_ready when v(ready)=$&ready_level rise=1 from=12u
let ready_delay_s = t_ready - t_good

* replica on, just before t_a
let t_on = t_a - 10n
meas tran vrext_on find v(rext) at=$&t_on
meas tran vsense_on find v(xdut.sense) at=$&t_on

* replica node decay after the replica is switched off
let decay_level = vrext_on * exp(-1)
meas tran t_decay when v(rext)=$&decay_level fall=1 from=$&t_a
let rext_tau_s = t_decay - t_a

* corner figures at 1.5 V, replica off
meas tran vref_b find v(xdut.vref) at=$&t_b
meas tran vcmp_b find v(xdut.vcmp) at=$&t_b
meas tran vsense_b find v(xdut.sense) at=$&t_b
meas tran iout_b find i(vout) at=$&t_b

* output at 2.0 V
meas tran iout_c find i(vout) at=$&t_c

* supply stepped by dv
meas tran vref_d find v(xdut.vref) at=$&t_d
meas tran iout_d find i(vout) at=$&t_d

* ripple over the last three periods
let ripple_from = t_d + 1u
let ripple_to = t_d + 4u
meas tran vref_max max v(xdut.vref) from=$&ripple_from to=$&ripple_to
meas tran vref_min min v(xdut.vref) from=$&ripple_from to=$&ripple_to
meas tran iout_max max i(vout) from=$&ripple_from to=$&ripple_to
meas tran iout_min min i(vout) from=$&ripple_from to=$&ripple_to
meas tran iout_avg avg i(vout) from=$&ripple_from to=$&ripple_to

* supply good on the way down
meas tran t_bad when v(xdut.xstartup.sgood)=1.4 fall=1 from=$&t_g
meas tran good_fall_v find v(vdda) at=t_bad

echo "core_on_v = $&core_on_v"
echo "good_rise_v = $&good_rise_v"
echo "good_fall_v = $&good_fall_v"
echo "ready_delay_s = $&ready_delay_s"
echo "vrext_on = $&vrext_on"
echo "vsense_on = $&vsense_on"
echo "rext_tau_s = $&rext_tau_s"
echo "vref_b = $&vref_b"
echo "vcmp_b = $&vcmp_b"
echo "vsense_b = $&vsense_b"
echo "iout_b = $&iout_b"
echo "iout_c = $&iout_c"
echo "vref_d = $&vref_d"
echo "iout_d = $&iout_d"
echo "vref_max = $&vref_max"
echo "vref_min = $&vref_min"
echo "iout_max = $&iout_max"
echo "iout_min = $&iout_min"
echo "iout_avg = $&iout_avg"
.endc
