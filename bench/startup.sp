PYRCAL start-up of the whole analog circuit over a supply ramp

.include ../spice/pyrcal.sp

* supplies through their source resistance, VDDD first
vddd_source vddd_src 0 dc {vddd} pwl(0 0 0.5u {vddd})
rddd vddd_src vddd 1
vdda_source vdda_src 0 dc {vdd} pwl(0 0 1u 0 {1u + ramp_us*1u} {vdd})
rdda vdda_src vdda 10

* logic pins as held in reset, code 100000
rtrim5 vddd trim_in5 1k
rtrim4 trim_in4 0 1k
rtrim3 trim_in3 0 1k
rtrim2 trim_in2 0 1k
rtrim1 trim_in1 0 1k
rtrim0 trim_in0 0 1k
rrep_en rep_en_in 0 1k
rcmp_en cmp_en_in 0 1k
rstrobe strobe_in 0 1k

* output held at 1.5 V, brought up with VDDA
vout iout_src 0 dc 1.5 pwl(0 0 1u 0 {1u + ramp_us*1u} 1.5)
rout iout_src iout 10

* external resistor with its pad, and the logic inputs
rext rext 0 120k
cpad rext 0 2p
cready ready_out 0 5f
ccmp cmp_out 0 5f

xdut vdda vddd 0 iout rext trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+ rep_en_in cmp_en_in strobe_in ready_out cmp_out pyrcal_analog

.csparam ramp_end = {1u + ramp_us*1u}
.csparam vddd_v = {vddd}

* Step marker for the slow ramps. ngspice keeps one largest step for a whole
* run, and the supply-good trip needs small ones: at 50 and 100 ns the 1 ms
* ramp stopped there with "timestep too small" at a bandgap npn (ff_cold,
* doc/failures.rst, and tt). While VDDA is between 2.7 and 3.05 V this 2 MHz
* sine current into a capacitor of its own holds the step near 18 ns through
* the truncation error control, and the rest of the ramp runs at up to 100 ns.
* It is a current so that the window's edges do not step a node voltage, which
* stopped the run. The marker senses VDDA and loads nothing.
.if (ramp_us >= 100)
bstep_marker 0 step_marker i = (v(vdda) > 2.7) * (v(vdda) < 3.05) * 100u * sin(2 * pi * 2e6 * time)
cstep_marker step_marker 0 100p
rstep_marker step_marker 0 1meg
.endif

.nodeset v(xdut.vref)=1.2 v(xdut.vcmp)=1.194 v(xdut.base)=1.037 v(xdut.sense)=1.2
+ v(xdut.c1)={vdd-1.3} v(xdut.c2)={vdd-1.3} v(xdut.ptat)={vdd-1.03} v(xdut.nbias0)={vdd-1.03}
+ v(xdut.nbias1)={vdd-1.03} v(xdut.nbias2)={vdd-1.19} v(xdut.gate)={vdd-0.87}
+ v(xdut.xbandgap.vcas)=2.13 v(xdut.xbandgap.k1)=1.16 v(xdut.xbandgap.k2)=1.16 v(xdut.xbandgap.k3)=1.17
+ v(xdut.xerror_amp.x)=0.78 v(xdut.xerror_amp.d1)={vdd-1.0} v(xdut.xerror_amp.tail)={vdd-2.3}
+ v(xdut.xbias.nref)=0.78 v(xdut.xvi_amp.load)={vdd-1.2} v(xdut.xvi_amp.nbias)=0.69
+ v(xdut.xmirror.nsense)={vdd-0.32} v(xdut.xmirror.nout)={vdd-0.32}
+ v(xdut.xstartup.det)={vdd-0.1} v(xdut.xstartup.nthr)=0.69 v(xdut.xstartup.timer)={vdd}
+ v(xdut.ready)={vdd} v(ready_out)={vddd}

.control
set num_threads=1

* The whole circuit has no DC operating point that ngspice finds by itself, so the
* final values come from the same run: it goes on 30 us past the start-up deadline
* and VREF and IOUT are averaged over its last 5 us.
let tdead = ramp_end + 4u
let tstop = ramp_end + 34u
* largest step a 200th of the ramp, at most 20 ns, and 100 ns on the slow
* ramps with their step marker
let tmax = (ramp_end - 1u) / 200
if tmax > 20n
  let tmax = 20n
end
if ramp_end > 101u
  let tmax = 100n
end
save v(vdda) v(vddd) v(iout) i(vout) v(ready_out) v(xdut.vref) v(xdut.base) v(xdut.ready)
+ v(xdut.c1) v(xdut.c2) v(xdut.ptat) v(xdut.nbias0) v(xdut.xstartup.det) v(xdut.xstartup.injs)
+ v(xdut.xbandgap.k1) v(xdut.xbandgap.k2) v(xdut.xbandgap.k3) v(xdut.xbandgap.e) v(xdut.xbandgap.e2)
+ v(xdut.xbandgap.vcas) v(xdut.xerror_amp.tail) v(xdut.xerror_amp.x)
+ v(xdut.xstartup.uvcol) v(xdut.xstartup.uvd) v(xdut.xstartup.uve)
tran 1n $&tstop 0 $&tmax

* final values
let tfin = tstop - 5u
meas tran vref_final avg v(xdut.vref) from=$&tfin to=$&tstop
meas tran iout_final avg i(vout) from=$&tfin to=$&tstop
if vref_final < 1
  echo "Error: the core did not start"
end
echo "vref_v = $&vref_final"

* VREF, IOUT and the injection left at the deadline
meas tran vref_dead find v(xdut.vref) at=$&tdead
meas tran iout_dead find i(vout) at=$&tdead
meas tran vdda_dead find v(vdda) at=$&tdead
meas tran injs_dead find v(xdut.xstartup.injs) at=$&tdead
let vref_err_pct = abs(vref_dead - vref_final) / vref_final * 100
let iout_err_pct = abs(iout_dead - iout_final) / abs(iout_final) * 100

* injection, from the drop across the injection mirror's source resistor
* xrio is rppd 0.5 x 100 um, at least 45.5 kohm over the corners and the temperature range, so the figure errs high.
let inject_na = abs(vdda_dead - injs_dead) / 45.5e3 * 1e9

* ready at the logic side of the level shifter, its first rise
let half = vddd_v / 2
meas tran t_ready_s when v(ready_out)=$&half rise=1
let t_ready_us = (t_ready_s - ramp_end) * 1e6
meas tran vref_at_ready find v(xdut.vref) at=$&t_ready_s
meas tran vdda_ready find v(vdda) at=$&t_ready_s
let vref_at_ready_err_pct = abs(vref_at_ready - vref_final) / vref_final * 100

* npn junctions: VCE, reverse VEB, reverse VCB, the bandgap's and then the supply monitor's
let npn = vector(10)
let npn[0] = vecmax(v(xdut.xbandgap.k1) - v(xdut.xbandgap.e))
let npn[1] = vecmax(v(xdut.xbandgap.k2) - v(xdut.xbandgap.e2))
let npn[2] = vecmax(v(xdut.xbandgap.k3) - v(xdut.xbandgap.e))
let npn[3] = vecmax(v(xdut.xbandgap.e) - v(xdut.base))
let npn[4] = vecmax(v(xdut.xbandgap.e2) - v(xdut.base))
let npn[5] = vecmax(v(xdut.xbandgap.k1) - v(xdut.base))
let npn[6] = vecmax(v(xdut.xbandgap.k2) - v(xdut.base))
let npn[7] = vecmax(v(xdut.xstartup.uvcol) - v(xdut.xstartup.uve))
let npn[8] = vecmax(v(xdut.xstartup.uve) - v(xdut.xstartup.uvd))
let npn[9] = vecmax(v(xdut.xstartup.uvcol) - v(xdut.xstartup.uvd))
let npn_vmax_v = vecmax(npn)
let vce = vector(4)
let vce[0] = npn[0]
let vce[1] = npn[1]
let vce[2] = npn[2]
let vce[3] = npn[7]
let npn_vce_max_v = vecmax(vce)
let veb = vector(3)
let veb[0] = npn[3]
let veb[1] = npn[4]
let veb[2] = npn[8]
let npn_veb_rev_max_v = vecmax(veb)

* sg13_hv gate voltages that the core reaches
let hv = vector(10)
let hv[0] = vecmax(v(vdda))
let hv[1] = vecmax(v(vdda) - v(xdut.xstartup.det))
let hv[2] = vecmax(v(xdut.xbandgap.vcas) - v(xdut.xbandgap.k1))
let hv[3] = vecmax(v(xdut.xbandgap.vcas) - v(xdut.vref))
let hv[4] = vecmax(abs(v(xdut.xbandgap.vcas) - v(xdut.c1)))
let hv[5] = vecmax(v(xdut.c1) - v(xdut.xerror_amp.tail))
let hv[6] = vecmax(v(vdda) - v(xdut.ptat))
let hv[7] = vecmax(v(xdut.xerror_amp.x))
let hv[8] = vecmax(abs(v(xdut.xerror_amp.x) - v(xdut.vref)))
let hv[9] = vecmax(v(vdda) - v(xdut.nbias0))
let hv_vgs_max_v = vecmax(hv)

echo "vref_err_pct = $&vref_err_pct"
echo "iout_err_pct = $&iout_err_pct"
echo "inject_na = $&inject_na"
echo "t_ready_us = $&t_ready_us"
echo "vref_at_ready_err_pct = $&vref_at_ready_err_pct"
echo "vdda_at_ready_v = $&vdda_ready"
echo "npn_vmax_v = $&npn_vmax_v"
echo "npn_vce_max_v = $&npn_vce_max_v"
echo "npn_veb_rev_max_v = $&npn_veb_rev_max_v"
echo "hv_vgs_max_v = $&hv_vgs_max_v"
echo "vref_dead_v = $&vref_dead"
wrdata startup_waves.txt v(vdda) v(xdut.vref) v(xdut.base) v(xdut.ready) v(ready_out) v(xdut.xstartup.det) v(xdut.ptat) i(vout) v(xdut.xerror_amp.tail) v(xdut.xstartup.injs)
.endc
.end
