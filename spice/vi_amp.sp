* V-to-I amplifier, NMOS pair with split tails and degeneration
.subckt vi_amp vdda vss vref sense gate bias

* bias
Xbias bias bias vdda vdda sg13_hv_pmos w=4u l=4u
Xbcopy nbias bias vdda vdda sg13_hv_pmos w=4u l=4u
Xndiode nbias nbias vss vss sg13_hv_nmos w=10u l=4u

* tails, 6 uA each, so the loop crosses near 1.4 MHz and a trial code
* settles well before its strobe
Xtail1 src1 nbias vss vss sg13_hv_nmos w=30u l=4u
Xtail2 src2 nbias vss vss sg13_hv_nmos w=30u l=4u

* pair, with sense on the diode side so that a high sense raises the gate
Xin1 load sense src1 vss sg13_hv_nmos w=20u l=2u ng=2
Xin2 gate vref src2 vss sg13_hv_nmos w=20u l=2u ng=2

* degeneration
* About 85 kohm of rppd, like RS, so the zero below follows RS over the
* resistor corners. The MIM capacitor puts that zero near 1.4 MHz, on the
* sense node's own pole (RS with about 1.3 pF of trim gates, 1.0 to 1.5 MHz),
* which would otherwise cost 45 degrees at the crossover.
Xdeg src1 src2 vss rppd w=0.5u l=164u
Xcdeg src1 src2 cap_cmim w=30u l=30u

* load: the mirror pole stays near 35 MHz, and the output device keeps
* saturation with 6 uA and 0.8 V across it
Xload load load vdda vdda sg13_hv_pmos w=6u l=3u
Xout gate load vdda vdda sg13_hv_pmos w=6u l=3u

* wire load
Cwg gate vss 5f
Cws sense vss 5f
.ends vi_amp
