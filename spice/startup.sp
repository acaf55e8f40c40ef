* bandgap start-up with bias boost, injection release and delayed ready
.subckt startup vdda vss sense c1 c2 vref inject ready

* threshold reference
* The long PMOS runs with its gate at vss and sets about 0.4 uA without any bias from the core.
xmleak nthr vss vdda vdda sg13_hv_pmos w=0.5u l=120u
xmthr nthr nthr vss vss sg13_hv_nmos w=2u l=4u

* bias boost
* While det is low, about 3 uA is drawn from the PTAT diode of the bias block, so the error amplifier and the other bias users run at several times their current before the core does. Starved, the amplifier slewed its Miller capacitor at 0.03 V/us.
xmboost sense bg vss vss sg13_hv_nmos w=16u l=4u

* boost fade
* While det is low the boost gate follows nthr. Once det is high it is let go and a 50 nA sink walks it down, so the boost and the base injection fade over about 2 to 4 us and the loops follow them. Cut at once, it dropped VREF by 18% at ss_cold and the detector fell back.
xmbg bg detb nthr vss sg13_hv_nmos w=0.5u l=1u
xmbd bg det bd vss sg13_hv_nmos w=0.5u l=1u
xmbds bd nthr vss vss sg13_hv_nmos w=0.5u l=8u
xcbg bg vss cap_cmim w=10u l=10u

* supply monitor
* det is held low until 0.32 of VDDA drives the npn to the threshold current against its 240 kohm emitter resistor: near 2.0 V at tt, 1.5 V at ff_hot and 2.6 V at ss_cold (block runs). Below that the core cannot take over once the injection stops, and on a 1 ms ramp at ff_hot the start-up cycled from 1.35 V. The emitter resistor keeps the npn out of saturation and its current near 2 uA at 3.6 V; the cascode, its gate at 0.6 of VDDA, keeps VCE near 0.7 V.
* divider taps at 0.6 (cascode gate) and 0.32 (npn base) of VDDA; 540 um of rhigh, about 1.6 Mohm, 2.2 uA at 3.6 V
xruv1 vdda uva vss rhigh w=0.5u l=216u
xruv2 uva uvd vss rhigh w=0.5u l=151u
xruv3 uvd vss vss rhigh w=0.5u l=173u
* cascode: holds the npn collector near 0.6 VDDA - VGS, above its base at 0.32 VDDA
xmuvc uvk uva uvcol vss sg13_hv_nmos w=1u l=1u
xquv uvcol uvd uve vss npn13G2 Nx=1 selft=0
* emitter resistor, about 240 kohm: sets the trip point with the VBE and keeps the current near 2 uA at 3.6 V
xruve uve vss vss rhigh w=0.5u l=80u
* 1:1 PMOS mirror of the npn current into uvc; l=4u for matching and output resistance
xmuvd uvk uvk vdda vdda sg13_hv_pmos w=1u l=4u
xmuvm uvc uvk vdda vdda sg13_hv_pmos w=1u l=4u
* threshold sink, the same size as xmthr: a 1:1 copy of the 0.4 uA threshold current
xmuvs uvc nthr vss vss sg13_hv_nmos w=2u l=4u
* small inverter: uvb is high while the supply is low
xmuvip uvb uvc vdda vdda sg13_hv_pmos w=0.5u l=1u
xmuvin uvb uvc vss vss sg13_hv_nmos w=0.5u l=1u
* holds det low while uvb is high; wide enough to win over the detector's pull-up
xmuvn det uvb vss vss sg13_hv_nmos w=1u l=1u
* hysteresis: once the supply is good, a second leaker helps the npn hold uvc high, which lowers the threshold by about 60 mV and makes the release clean on a slow ramp
xmuvh uvc uvb vdda vdda sg13_hv_pmos w=0.5u l=120u

* core detector
* det rises once both collectors are pulled about |VTP| below VDDA, which
* takes most of the core current in each branch and does not move with VDDA.
* The pull-up is limited to about 0.8 uA, so det rises at a controlled rate
* however far the collectors are pulled down.
xmdcl dcl sgb vdda vdda sg13_hv_pmos w=4u l=4u
xmdc1 dcs c1 dcl vdda sg13_hv_pmos w=4u l=2u
xmdc2 det c2 dcs vdda sg13_hv_pmos w=4u l=2u
* half the threshold current
xmcmp det nthr vss vss sg13_hv_nmos w=1u l=4u
* about 50 fF, so det slews at about 12 V/us
xcdet det vss cap_cmim w=6u l=6u

* base injection, about 0.8 uA while det is low, faded with the boost
* The injection sink takes its gate from bg, so once det is high the injection fades with the boost rather than stopping as a step. Once bg is below threshold the injection is subthreshold leakage.
* The source resistors of the mirror also let the testbench read the injected current from the drop across xrio.
xmisnk pinj bg vss vss sg13_hv_nmos w=4u l=4u
xrip vdda pins vss rppd w=0.5u l=100u
xmipd pinj pinj pins vdda sg13_hv_pmos w=2u l=2u
xrio vdda injs vss rppd w=0.5u l=100u
xmio inject pinj injs vdda sg13_hv_pmos w=2u l=2u

* detector inverter
xmi1p detb det vdda vdda sg13_hv_pmos w=0.5u l=1u
xmi1n detb det vss vss sg13_hv_nmos w=0.5u l=1u

* supply good
* VDDA is good once 5/12 of it passes VREF, near 2.88 V rising, so the search
* never runs where the trim gates are weak (their share passes 0.5% below
* 2.75 V at ss, 85 C, res bcs). With VDDA held at 2.05 V the search ran to
* DONE and ended one step high. Twelve equal rhigh units keep the ratio;
* about 0.8 uA at 3.3 V.
xrsg1 vdda sg1 vss rhigh w=0.5u l=120u
xrsg2 sg1 sg2 vss rhigh w=0.5u l=120u
xrsg3 sg2 sg3 vss rhigh w=0.5u l=120u
xrsg4 sg3 sg4 vss rhigh w=0.5u l=120u
xrsg5 sg4 sg5 vss rhigh w=0.5u l=120u
xrsg6 sg5 sg6 vss rhigh w=0.5u l=120u
xrsg7 sg6 sgtap vss rhigh w=0.5u l=120u
xrsg8 sgtap sg8 vss rhigh w=0.5u l=120u
xrsg9 sg8 sg9 vss rhigh w=0.5u l=120u
xrsg10 sg9 sg10 vss rhigh w=0.5u l=120u
xrsg11 sg10 sg11 vss rhigh w=0.5u l=120u
xrsg12 sg11 vss vss rhigh w=0.5u l=120u
* own bias, about 0.4 uA from a long PMOS with its gate at VSS
* It is kept apart from nthr, which sets the boost and the injection, so the
* snap of the hysteresis loop does not reach the core through a shared mirror.
xmsgl sgn vss vdda vdda sg13_hv_pmos w=0.5u l=120u
xmsgn sgn sgn vss vss sg13_hv_nmos w=2u l=4u
xmsgs sgb sgn vss vss sg13_hv_nmos w=2u l=4u
xmsgd sgb sgb vdda vdda sg13_hv_pmos w=2u l=4u
xmsgt sgt sgb vdda vdda sg13_hv_pmos w=2u l=4u
* PMOS pair, inputs near 1.2 V; l=4u for a low offset
xmsg1 sgm sgtap sgt vdda sg13_hv_pmos w=8u l=4u
xmsg2 sgo vref sgt vdda sg13_hv_pmos w=8u l=4u
xmsg3 sgm sgm vss vss sg13_hv_nmos w=2u l=4u
xmsg4 sgo sgm vss vss sg13_hv_nmos w=2u l=4u
* sgo high while the tap is above VREF
* about 50 fF on sgo against glitches
xcsgo sgo vss cap_cmim w=6u l=6u
* held low until det, so VREF rising through the tap at low supply does not
* flip it
xmsgr sgo detb vss vss sg13_hv_nmos w=0.5u l=1u
* The first inverter is weak (L = 8 um) and sgob carries about 50 fF, so the
* supply-good edge takes some 100 ns, which the simulator follows through the
* trip (doc/failures.rst)
xmsg5p sgob sgo vdda vdda sg13_hv_pmos w=0.5u l=8u
xmsg5n sgob sgo vss vss sg13_hv_nmos w=0.5u l=8u
xcsgob sgob vss cap_cmim w=6u l=6u
xmsg6p sgood sgob vdda vdda sg13_hv_pmos w=0.5u l=1u
xmsg6n sgood sgob vss vss sg13_hv_nmos w=0.5u l=1u
* hysteresis: once ready is high, about 20 nA into the tap holds it about
* 50 mV of VDDA longer
* It is switched by ready, not by the comparator's own output, so it does not
* snap round the comparator as VDDA crosses the trip (doc/failures.rst). ready
* rises 2 to 4 us after the supply is good, so the loop closes only once the
* decision is made, and the timer debounces the rising edge.
xmsgh sghs sgb vdda vdda sg13_hv_pmos w=0.5u l=32u
xmsgk sgtap timerb sghs vdda sg13_hv_pmos w=0.5u l=1u

* ready delay
* Once det and the supply are both good, a copy of the core current charges the timer, so ready follows by 2 to 4 us, when the boost has faded and the loops have settled. The timer starts and is held at vss, and either going low resets it, so after a supply dip ready waits again. ready rises as the timer crosses its buffer, never as a logic edge of the supply comparator.
* long devices and about 50 fF on runb, for a slow release of the timer
xmrn1p runb det vdda vdda sg13_hv_pmos w=0.5u l=4u
xmrn2p runb sgood vdda vdda sg13_hv_pmos w=0.5u l=4u
xmrn1n runb det rnand vss sg13_hv_nmos w=1u l=4u
xmrn2n rnand sgood vss vss sg13_hv_nmos w=1u l=4u
xcrunb runb vss cap_cmim w=6u l=6u
* The copy runs all the time, into the reset switch while runb is high, so
* releasing the timer kicks nothing back into the PTAT node.
xmtc timer sense vdda vdda sg13_hv_pmos w=1u l=16u
xmtrst timer runb vss vss sg13_hv_nmos w=0.5u l=1u
xctim timer vss cap_cmim w=15u l=15u

* ready buffer
xmi2p timerb timer vdda vdda sg13_hv_pmos w=0.5u l=2u
xmi2n timerb timer vss vss sg13_hv_nmos w=0.5u l=2u
xmi3p ready timerb vdda vdda sg13_hv_pmos w=1u l=0.5u
xmi3n ready timerb vss vss sg13_hv_nmos w=0.5u l=0.6u

* wire load
cwd det vss 5f
cwi inject vss 10f
cwt timer vss 5f
.ends startup
