* VDDD to VDDA level shifter

.subckt level_up vddd vdda vss in out out_b

* complement on VDDD
xinvp in_b in vddd vddd sg13_lv_pmos w=1u l=0.13u
xinvn in_b in vss vss sg13_lv_nmos w=0.5u l=0.13u

* pull-downs
* Sized for 1.08 V of gate drive at ss and -40 C, where they must still
* overpower the cross-coupled pair at 3.6 V. It flips down to VDDD = 0.9 V there.
xdown_a node_a in vss vss sg13_hv_nmos w=6u l=0.6u ng=2
xdown_b node_b in_b vss vss sg13_hv_nmos w=6u l=0.6u ng=2

* cross-coupled loads, long and narrow to stay weak
xload_a node_a node_b vdda vdda sg13_hv_pmos w=0.5u l=2u
xload_b node_b node_a vdda vdda sg13_hv_pmos w=0.5u l=2u

* output buffers
xbufp_a out node_a vdda vdda sg13_hv_pmos w=3u l=0.5u
xbufn_a out node_a vss vss sg13_hv_nmos w=1.5u l=0.6u
xbufp_b out_b node_b vdda vdda sg13_hv_pmos w=3u l=0.5u
xbufn_b out_b node_b vss vss sg13_hv_nmos w=1.5u l=0.6u

* wire load
cwire_a node_a vss 2f
cwire_b node_b vss 2f
cwire_out out vss 5f
cwire_outb out_b vss 5f

.ends level_up
