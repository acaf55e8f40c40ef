* The bandgap loop's circuit: two copies of the core, amplifier, bias and
* start-up, each with its own supply, for bench/bgloop.tcl. The deck that
* includes it sets the supply source vsup at node vsrc: a ramp for the
* power-up, and a plain DC value for the operating point and the AC run.

* Middlebrook double injection at the amplifier output. Copy 1 takes the
* voltage injection and copy 2 the current injection, so one AC run gives both.

* Each copy has its own 10 ohm supply: sharing one, the amplifier output of
* copy 1, driven by the injection, moved the supply of copy 2 and the two
* measurements mixed (at ss_cold the loop gain read +179 degrees).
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
