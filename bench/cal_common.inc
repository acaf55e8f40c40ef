* PYRCAL calibration circuit and measurement, after the supplies of the caller
* The caller sets the parameters ramp_end, t_reset (RST_N released) and t_stop.

.param rext_ohm=120k cpad=2p

* host clock and reset
* The clock is a 32 MHz step function of time, which sets no breakpoints: the
* pulse source's four breakpoints a cycle cost 2.6 times the time points of a
* run. Its edges are steps, so no time point falls between the input bridge's
* thresholds, where a smooth clock was counted twice (doc/failures.rst).
bclk clk_src 0 v = {vddd} * u(sin(2 * pi * 32e6 * time))
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 {t_reset} 0 {t_reset + 0.5n} {vddd})
rrst rst_src rst_n 100

* output brought to 1.5 V by the end of the ramp, and the external resistor with its pad
vout iout_src 0 pwl(0 0 {ramp_end} 1.5)
rout iout_src iout 10
rext rext 0 {rext_ohm}
cpad rext 0 {cpad}

* host inputs on DONE and TRIM
cdone done 0 5f
ctrim0 trim0 0 5f
ctrim1 trim1 0 5f
ctrim2 trim2 0 5f
ctrim3 trim3 0 5f
ctrim4 trim4 0 5f
ctrim5 trim5 0 5f

* supplies as control vectors
.csparam vdda_v={vdd}
.csparam vddd_v={vddd}
.csparam ramp_end_s={ramp_end}
.csparam t_stop_s={t_stop}

xdut vdda vddd 0 iout rext clk rst_n done trim0 trim1 trim2 trim3 trim4 trim5 pyrcal

.control
set num_threads=1
shell ln -sfn $ROOT/build/rtl/pyrcal_cal.vvp pyrcal_cal.vvp
save v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(xdut.strobe) v(rext) i(vout) i(vdda_source) i(vddd_source)

* The run pauses at DONE and goes on to the time that the measurement reads;
* a run that never reaches DONE ends at t_stop and fails its measures.
let half = vddd_v / 2
stop when v(done) > $&half
tran 1n $&t_stop_s 0 4n
let t_edge_s = time[length(time) - 1]
.include read_time.inc
if t_read_s < t_stop_s - 0.1u
  let t_finish = t_read_s + 0.02u
  delete all
  stop when time > $&t_finish
  resume
end

* time to DONE from the end of the ramp
meas tran t_done_s when v(done)=$&half rise=1
let t_done_us = (t_done_s - ramp_end_s) * 1e6

* before calibration, at the first strobe
meas tran t_strobe_s when v(xdut.strobe)=$&half rise=1
meas tran i_precal find i(vout) at=$&t_strobe_s
let i_precal_ua = i_precal * 1e6

* after calibration, over the half microsecond before the read time
let t_edge_s = t_done_s
.include read_time.inc
let t_end = t_read_s
let t_begin = t_read_s - 0.5u
meas tran i_final avg i(vout) from=$&t_begin to=$&t_end
let i_out_ua = i_final * 1e6
meas tran i_dda avg i(vdda_source) from=$&t_begin to=$&t_end
meas tran i_ddd avg i(vddd_source) from=$&t_begin to=$&t_end
let p_uw = -(i_dda * vdda_v + i_ddd * vddd_v) * 1e6

* held code
meas tran code_bit0 find v(trim0) at=$&t_end
meas tran code_bit1 find v(trim1) at=$&t_end
meas tran code_bit2 find v(trim2) at=$&t_end
meas tran code_bit3 find v(trim3) at=$&t_end
meas tran code_bit4 find v(trim4) at=$&t_end
meas tran code_bit5 find v(trim5) at=$&t_end
let code = (code_bit0 gt half) + 2 * (code_bit1 gt half) + 4 * (code_bit2 gt half) + 8 * (code_bit3 gt half) + 16 * (code_bit4 gt half) + 32 * (code_bit5 gt half)
meas tran done_level find v(done) at=$&t_end
* a vector named done would replace the waveform of the node done
let done_flag = done_level gt half

echo "i_out_ua = $&i_out_ua"
echo "i_precal_ua = $&i_precal_ua"
echo "t_done_us = $&t_done_us"
echo "p_uw = $&p_uw"
echo "code = $&code"
echo "done = $&done_flag"
.endc
