* bandgap start-up with injection release
.subckt startup vdda vss sense inject ready

* threshold reference
* The long PMOS runs with its gate at vss and sets about 0.4 uA without any bias from the core. The 2:1 mirror puts the threshold near a quarter of the PTAT copy at typical.
xmleak nthr vss vdda vdda sg13_hv_pmos w=0.5u l=120u
xmthr nthr nthr vss vss sg13_hv_nmos w=2u l=4u

* core current against threshold
xmsense det sense vdda vdda sg13_hv_pmos w=2u l=4u
xmcmp det nthr vss vss sg13_hv_nmos w=1u l=4u

* injection while det is low
xminj inject det vdda vdda sg13_hv_pmos w=0.5u l=8u

* ready buffer
xmi1p detb det vdda vdda sg13_hv_pmos w=0.5u l=1u
xmi1n detb det vss vss sg13_hv_nmos w=0.5u l=1u
xmi2p ready detb vdda vdda sg13_hv_pmos w=1u l=0.5u
xmi2n ready detb vss vss sg13_hv_nmos w=0.5u l=0.6u

* wire load
cwd det vss 5f
cwi inject vss 10f
.ends startup
