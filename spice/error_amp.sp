* bandgap error amplifier, two-stage Miller
.subckt error_amp vdda vss inp inn out bias

* bias diode, 1 uA from nbias0
xmb bias bias vdda vdda sg13_hv_pmos w=2u l=4u

* tail, 1 uA
xmt tail bias vdda vdda sg13_hv_pmos w=2u l=4u

* input pair
* Weak inversion keeps VSG low for the 1.5 V common mode at 3.0 V, and the 1 uA tail keeps gm near 15 uS for a 3 pF Miller capacitor.
xm1 d1 inn tail tail sg13_hv_pmos w=8u l=2u
xm2 x inp tail tail sg13_hv_pmos w=8u l=2u

* first-stage mirror
xm3 d1 d1 vss vss sg13_hv_nmos w=1u l=4u
xm4 x d1 vss vss sg13_hv_nmos w=1u l=4u

* second stage, 6 uA
xm5 out x vss vss sg13_hv_nmos w=6u l=2u
xm6 out bias vdda vdda sg13_hv_pmos w=2u l=4u m=6

* Miller compensation
xrz x xz vss rppd w=0.5u l=60u
xcc xz out cap_cmim w=60u l=60u

* wire load
cwx x vss 5f
cwo out vss 10f
.ends error_amp
