* core bias from the bandgap PTAT current
.subckt bias vdda vss ptat nbias0 nbias1 nbias2 nbias3

* PTAT diode, about 1 uA from the bandgap
xmp0 ptat ptat vdda vdda sg13_hv_pmos w=2u l=4u

* NMOS reference
xmp1 nref ptat vdda vdda sg13_hv_pmos w=1.9u l=4u
xmn0 nref nref vss vss sg13_hv_nmos w=2u l=4u

* sinks
xmn1 nbias0 nref vss vss sg13_hv_nmos w=2u l=4u
xmn2a nbias1 nref vss vss sg13_hv_nmos w=2u l=4u
xmn2b nbias1 nref vss vss sg13_hv_nmos w=2u l=4u
xmn3a nbias2 nref vss vss sg13_hv_nmos w=2u l=4u
xmn3b nbias2 nref vss vss sg13_hv_nmos w=2u l=4u
xmn4 nbias3 nref vss vss sg13_hv_nmos w=2u l=4u

* wire load
cwp ptat vss 10f
cwn nref vss 10f
.ends bias
