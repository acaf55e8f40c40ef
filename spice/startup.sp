* bandgap start-up with bias boost, injection release and delayed ready
.subckt startup vdda vss sense inject ready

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
* holds det low while uvb is high; wide enough to win over the sense PMOS
xmuvn det uvb vss vss sg13_hv_nmos w=1u l=1u
* hysteresis: once the supply is good, a second leaker helps the npn hold uvc high, which lowers the threshold by about 60 mV and makes the release clean on a slow ramp
xmuvh uvc uvb vdda vdda sg13_hv_pmos w=0.5u l=120u

* core current against threshold
* The sense copy also carries the boost, so a switched replica of it is added to the threshold. The replica is slightly larger than the boost, which gives the detector some hysteresis.
xmsense det sense vdda vdda sg13_hv_pmos w=2u l=4u
* Half the threshold current: at ss_cold and VDDA 3.4 V a 1.5x threshold reached the core current and dropped ready.
xmcmp det nthr vss vss sg13_hv_nmos w=1u l=4u
xmrep det nthr rsw vss sg13_hv_nmos w=17u l=4u
xmrsw rsw detb vss vss sg13_hv_nmos w=2u l=1u

* base injection, about 0.8 uA while det is low, faded with the boost
* The injection sink takes its gate from bg, so once det is high the injection fades with the boost instead of stopping. At ff and 0 C on a 10 us ramp det rises at VREF 0.85 V and VDDA 2.6 V, with the collectors still near VDDA, where the error amplifier's PMOS pair is out of its input range, and the core falls back; cut at once, the injection then came back as a step and the run stopped with "timestep too small". Faded, it still falls back once and starts on the second try near 3.5 V (see doc/failures.rst). Once bg is below threshold the injection is subthreshold leakage.
* The source resistors of the mirror also let the testbench read the injected current from the drop across xrio.
xmisnk pinj bg vss vss sg13_hv_nmos w=4u l=4u
xrip vdda pins vss rppd w=0.5u l=100u
xmipd pinj pinj pins vdda sg13_hv_pmos w=2u l=2u
xrio vdda injs vss rppd w=0.5u l=100u
xmio inject pinj injs vdda sg13_hv_pmos w=2u l=2u

* detector inverter
xmi1p detb det vdda vdda sg13_hv_pmos w=0.5u l=1u
xmi1n detb det vss vss sg13_hv_nmos w=0.5u l=1u

* ready delay
* Once det is high, a copy of the core current charges the timer, so ready follows the release by 2 to 4 us, when the boost has faded and the loops have settled. The timer starts and is held at vss, so ready stays low at low supply.
xmtc tcs sense vdda vdda sg13_hv_pmos w=1u l=16u
xmtsw timer detb tcs vdda sg13_hv_pmos w=1u l=1u
xmtrst timer detb vss vss sg13_hv_nmos w=0.5u l=1u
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
