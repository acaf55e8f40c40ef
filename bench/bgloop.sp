PYRCAL bandgap loop gain through the error amplifier

* Middlebrook double injection at the amplifier output. Copy 1 takes the
* voltage injection and copy 2 the current injection, so one AC run gives both.

* Each copy has its own 10 ohm supply: sharing one, the amplifier output of
* copy 1, driven by the injection, moved the supply of copy 2 and the two
* measurements mixed (at ss_cold the loop gain read +179 degrees).
vsup vsrc 0 dc {vdd}
rsup1 vsrc vdda1 10
rsup2 vsrc vdda2 10

* copy 1, voltage injection
xbg1 vdda1 0 base1 c11 c21 vref1 vcmp1 ptat1 bandgap
xea1 vdda1 0 c11 c21 out1 nbias01 error_amp
xbias1 vdda1 0 ptat1 nbias01 nbias11 nbias21 nbias31 bias
xsu1 vdda1 0 ptat1 c11 c21 vref1 base1 ready1 startup
vinj vref1 out1 dc 0 ac 1
xvibias1 nbias11 nbias11 vdda1 vdda1 sg13_hv_pmos w=2u l=4u
xmirbias1 nbias21 nbias21 vdda1 vdda1 sg13_hv_pmos w=2u l=4u
xvrefload1 0 vref1 0 0 sg13_hv_nmos w=10u l=10u
xvcmpload1 0 vcmp1 0 0 sg13_hv_nmos w=10u l=10u

* copy 2, current injection
xbg2 vdda2 0 base2 c12 c22 vref2 vcmp2 ptat2 bandgap
xea2 vdda2 0 c12 c22 out2 nbias02 error_amp
xbias2 vdda2 0 ptat2 nbias02 nbias12 nbias22 nbias32 bias
xsu2 vdda2 0 ptat2 c12 c22 vref2 base2 ready2 startup
vmeas out2 vref2 dc 0
iinj 0 vref2 dc 0 ac 1
xvibias2 nbias12 nbias12 vdda2 vdda2 sg13_hv_pmos w=2u l=4u
xmirbias2 nbias22 nbias22 vdda2 vdda2 sg13_hv_pmos w=2u l=4u
xvrefload2 0 vref2 0 0 sg13_hv_nmos w=10u l=10u
xvcmpload2 0 vcmp2 0 0 sg13_hv_nmos w=10u l=10u

.nodeset v(vref1)=1.2 v(out1)=1.2 v(base1)=1.04 v(vref2)=1.2 v(out2)=1.2 v(base2)=1.04
+ v(xbg1.k1)=1.16 v(xbg1.k2)=1.16 v(xbg2.k1)=1.16 v(xbg2.k2)=1.16
+ v(ptat1)={vdd-1.05} v(nbias01)={vdd-1.05} v(ptat2)={vdd-1.05} v(nbias02)={vdd-1.05}
+ v(xsu1.det)={vdd-0.03} v(ready1)={vdd} v(xsu2.det)={vdd-0.03} v(ready2)={vdd}
+ v(xsu1.timer)={vdd} v(xsu2.timer)={vdd} v(xsu1.nthr)=0.69 v(xsu2.nthr)=0.69
+ v(xea1.tail)={vdd-2.3} v(xea2.tail)={vdd-2.3} v(xea1.x)=0.78 v(xea2.x)=0.78

.control
set num_threads=1
op
let vref_v = v(vref1)
let vcmp_v = v(vcmp1)
echo "vref_v = $&vref_v"
echo "vcmp_v = $&vcmp_v"
if vref_v < 1
  echo "Error: operating point not conducting"
end

ac dec 40 10 1g
let tv = -v(out1) / v(vref1)
let ti = -i(vmeas) / (1 + i(vmeas))
.include measure_loop.inc
.endc
.end
