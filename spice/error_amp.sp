* bandgap error amplifier, two-stage Miller
.subckt error_amp vdda vss inp inn out bias

* bias diode, 1 uA from nbias0
xmb bias bias vdda vdda sg13_hv_pmos w=2u l=4u

* tail, 3 uA
xmt tail bias vdda vdda sg13_hv_pmos w=2u l=4u m=3

* input pair
* The 3 uA tail slews the Miller capacitor at about 0.55 V/us. The source resistors bring gm back to that of a 1 uA pair, so the loop crossover does not move.
xm1 d1 inn s1 s1 sg13_hv_pmos w=8u l=2u
xm2 x inp s2 s2 sg13_hv_pmos w=8u l=2u
xrs1 s1 tail vss rppd w=0.5u l=80u
xrs2 s2 tail vss rppd w=0.5u l=80u

* first-stage mirror, same current density as the second stage
xm3 d1 d1 vss vss sg13_hv_nmos w=3u l=4u
xm4 x d1 vss vss sg13_hv_nmos w=3u l=4u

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
