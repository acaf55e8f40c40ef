* cascoded PMOS output legs with switched replica
.subckt mirror vdda gate sense iout rext rep_en rep_en_b cbias

* cascode bias, referred to VDDA, about 0.4 V across each leg device
Xcb cbias cbias vdda vdda sg13_hv_pmos w=2u l=4u

* legs, equal, low overdrive so that two devices fit below VDDA-0.8 V
Xms nsense gate vdda vdda sg13_hv_pmos w=150u l=10u ng=10
Xcs sense cbias nsense vdda sg13_hv_pmos w=50u l=1u ng=2
Xmo nout gate vdda vdda sg13_hv_pmos w=150u l=10u ng=10
Xco iout cbias nout vdda sg13_hv_pmos w=50u l=1u ng=2
Xmr nrep gate vdda vdda sg13_hv_pmos w=150u l=10u ng=10
Xcr rext casrep nrep vdda sg13_hv_pmos w=50u l=1u ng=2

* replica enable: its cascode gate follows cbias, or is pulled to VDDA
Xpass cbias rep_en_b casrep vdda sg13_hv_pmos w=2u l=0.5u
Xpull casrep rep_en vdda vdda sg13_hv_pmos w=2u l=0.5u

* wire load
Cwg gate 0 20f
Cwb cbias 0 10f
Cwr casrep 0 5f
Cws sense 0 10f
Cwo iout 0 10f
Cwx rext 0 10f
.ends mirror
