PYRCAL core start-up over a supply ramp

* supply ramp through the source resistance
vsup vsrc 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
rsup vsrc vdda 10

* core
xbg vdda 0 base c1 c2 vref vcmp ptat bandgap
xea vdda 0 c1 c2 vref nbias0 error_amp
xbias vdda 0 ptat nbias0 nbias1 nbias2 nbias3 bias
vinj inject base 0
xsu vdda 0 ptat inject ready startup

* next-stage bias diodes, 2 uA each
xvibias nbias1 nbias1 vdda vdda sg13_hv_pmos w=2u l=4u
xmirbias nbias2 nbias2 vdda vdda sg13_hv_pmos w=2u l=4u

* V-to-I amplifier and comparator gates
xvrefload 0 vref 0 0 sg13_hv_nmos w=10u l=10u
xvcmpload 0 vcmp 0 0 sg13_hv_nmos w=10u l=10u

* ready into the level-down input
xreadyload 0 ready 0 0 sg13_hv_nmos w=1u l=0.6u

.csparam ramp_s = {ramp_us*1e-6}

.nodeset v(vref)=1.2 v(vcmp)=1.194 v(base)=1.04
+ v(xbg.k1)=1.16 v(xbg.k2)=1.16 v(xbg.k3)=1.17 v(xbg.vcas)=2.1
+ v(c1)={vdd-1.55} v(c2)={vdd-1.55} v(ptat)={vdd-1.03} v(nbias0)={vdd-1.03}
+ v(nbias1)={vdd-1.19} v(nbias2)={vdd-1.19} v(xbias.nref)=0.78
+ v(xea.tail)={vdd-0.52} v(xea.x)=0.78 v(xea.d1)=0.79
+ v(xsu.det)={vdd-0.03} v(xsu.nthr)=0.69 v(ready)={vdd}

.control
set num_threads=1

* conducting operating point at the final supply
op
let vref_op = v(vref)
let vcmp_op = v(vcmp)
if vref_op < 1
  echo "error: operating point not conducting"
end
echo "vref_v = $&vref_op"
echo "vcmp_v = $&vcmp_op"
set vref_op_v = $&vref_op

* ramp
let ramp = ramp_s
let tstop = ramp + 30e-6
let tmax = ramp / 200
if tmax > 2e-6
  let tmax = 2e-6
end
save v(vdda) v(vref) v(vcmp) v(base) v(ptat) v(ready) i(vinj) v(c1) v(c2) v(nbias0) v(nbias1)
+ v(xbg.k1) v(xbg.k2) v(xbg.k3) v(xbg.e) v(xbg.e2) v(xbg.vcas) v(xsu.det) v(xsu.nthr) v(xea.tail) v(xea.x) v(xbias.nref)
tran 1n $&tstop 0 $&tmax

* results at the end of the run
let vref_end = v(vref)[length(v(vref)) - 1]
let vref_err_pct = abs(vref_end - $vref_op_v) / $vref_op_v * 100
let inject_na = abs(i(vinj)[length(i(vinj)) - 1]) * 1e9

* npn junctions: VCE, reverse VEB, reverse VCB
let npn = vector(7)
let npn[0] = vecmax(v(xbg.k1) - v(xbg.e))
let npn[1] = vecmax(v(xbg.k2) - v(xbg.e2))
let npn[2] = vecmax(v(xbg.k3) - v(xbg.e))
let npn[3] = vecmax(v(xbg.e) - v(base))
let npn[4] = vecmax(v(xbg.e2) - v(base))
let npn[5] = vecmax(v(xbg.k1) - v(base))
let npn[6] = vecmax(v(xbg.k2) - v(base))
let npn_vmax_v = vecmax(npn)

* sg13_hv gate voltages that the netlist reaches
let hv = vector(10)
let hv[0] = vecmax(v(vdda))
let hv[1] = vecmax(v(vdda) - v(xsu.det))
let hv[2] = vecmax(v(xbg.vcas) - v(xbg.k1))
let hv[3] = vecmax(v(xbg.vcas) - v(vref))
let hv[4] = vecmax(abs(v(xbg.vcas) - v(c1)))
let hv[5] = vecmax(v(xea.tail) - v(c1))
let hv[6] = vecmax(v(vdda) - v(ptat))
let hv[7] = vecmax(v(xea.x))
let hv[8] = vecmax(abs(v(xea.x) - v(vref)))
let hv[9] = vecmax(v(vdda) - v(nbias0))
let hv_vgs_max_v = vecmax(hv)

echo "vref_err_pct = $&vref_err_pct"
echo "inject_na = $&inject_na"
echo "npn_vmax_v = $&npn_vmax_v"
echo "hv_vgs_max_v = $&hv_vgs_max_v"
echo "vref_end_v = $&vref_end"
.endc
.end
