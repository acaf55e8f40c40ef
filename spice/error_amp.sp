* bandgap error amplifier, folded NMOS input and Miller second stage
.subckt error_amp vdda vss inp inn out bias

* bias, 1 uA from nbias0 into the PMOS diode, turned round for the NMOS side
xmb bias bias vdda vdda sg13_hv_pmos w=2u l=4u
xmbc nb bias vdda vdda sg13_hv_pmos w=2u l=4u
xmbn nb nb vss vss sg13_hv_nmos w=2u l=4u

* cascode gate two PMOS diodes below VDDA, 1 uA
xmcd1 cp1 cp1 vdda vdda sg13_hv_pmos w=2u l=4u
xmcd2 vcp vcp cp1 vdda sg13_hv_pmos w=2u l=4u
xmcds vcp nb vss vss sg13_hv_nmos w=2u l=4u

* tail, 3 uA
xmt tail nb vss vss sg13_hv_nmos w=2u l=4u m=3

* input pair
* NMOS, because the collectors sit 1.1 to 1.5 V below VDDA over the resistor
* corners and at VDDA before the core conducts. A PMOS pair there ran out of
* headroom when slow and cold, and its tail sat at VDDA.
* The 3 uA tail slews the Miller capacitor at about 0.55 V/us. The source
* resistors bring gm back to that of a 1 uA pair, so the loop crossover stays.
xm1 d1 inn s1 vss sg13_hv_nmos w=8u l=2u
xm2 d2 inp s2 vss sg13_hv_nmos w=8u l=2u
xrs1 s1 tail vss rppd w=0.5u l=80u
xrs2 s2 tail vss rppd w=0.5u l=80u

* folding sources, 2.5 uA each, and their cascodes
* The fold brings the first-stage output down to an NMOS mirror, so the
* second stage is a VSS-referred NMOS with a VDDA-referred load. A PMOS
* second stage let 50 mV of 1 MHz ripple through its Miller capacitor and
* moved IOUT by 1.7% at tt.
xmf1 d1 bias vdda vdda sg13_hv_pmos w=5u l=4u
xmf2 d2 bias vdda vdda sg13_hv_pmos w=5u l=4u
xmk1 f1 vcp d1 vdda sg13_hv_pmos w=4u l=1u
xmk2 x vcp d2 vdda sg13_hv_pmos w=4u l=1u

* first-stage mirror, 1 uA a side, same current density as the second stage
xm3 f1 f1 vss vss sg13_hv_nmos w=2u l=4u
xm4 x f1 vss vss sg13_hv_nmos w=2u l=4u

* second stage, 6 uA
xm5 out x vss vss sg13_hv_nmos w=6u l=2u
xm6 out bias vdda vdda sg13_hv_pmos w=2u l=4u m=6

* Miller compensation
* rz about 45 kohm puts the zero near 0.65 MHz, under the 0.6 to 0.9 MHz
* crossover: above 60 degrees in the cold, and the start-up on the 1 us
* ramp at ss, -40 C, res bcs still meets its deadline
xrz x xz vss rppd w=0.5u l=90u
xcc xz out cap_cmim w=60u l=60u

* wire load
cwx x vss 5f
cwo out vss 10f
.ends error_amp
