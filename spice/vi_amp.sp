* V-to-I amplifier, NMOS pair with split tails and degeneration
.subckt vi_amp vdda vss vref sense gate bias

* bias
Xbias bias bias vdda vdda sg13_hv_pmos w=4u l=4u
Xbcopy nbias bias vdda vdda sg13_hv_pmos w=4u l=4u
Xndiode nbias nbias vss vss sg13_hv_nmos w=10u l=4u

* tails, 2 uA each
Xtail1 src1 nbias vss vss sg13_hv_nmos w=10u l=4u
Xtail2 src2 nbias vss vss sg13_hv_nmos w=10u l=4u

* pair, with sense on the diode side so that a high sense raises the gate
Xin1 load sense src1 vss sg13_hv_nmos w=20u l=2u ng=2
Xin2 gate vref src2 vss sg13_hv_nmos w=20u l=2u ng=2
Xdeg src1 src2 vss rhigh w=0.5u l=100u

* load, short to keep the mirror pole well above the loop crossover
Xload load load vdda vdda sg13_hv_pmos w=3u l=6u
Xout gate load vdda vdda sg13_hv_pmos w=3u l=6u

* wire load
Cwg gate vss 5f
Cws sense vss 5f
.ends vi_amp
