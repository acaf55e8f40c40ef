* VDDA to VDDD level shifter

.subckt level_down vddd vdda vss in out out_b

* No stage holds a state, so out follows in and reads low whenever the VDDA
* side does not drive in high. vdda is a port for the same pin order as
* level_up; nothing here draws from it.

* input hold-down
* With VDDA off nothing drives in, and the gate of xinp would couple it up
* with VDDD (about 0.35 V on a 0.5 us ramp). About 0.1 to 0.3 uA holds it at
* VSS against a 10 ns ramp, and the VDDA side drives it high over that.
xhold in vddd vss vss sg13_hv_nmos w=0.5u l=40u

* input inverter on VDDD
* Thick-oxide gates take the VDDA swing. The PMOS has about 0.3 V of
* overdrive at ss, -40 C and VDDD 1.08 V, and still turns in 2 to 3 ns.
xinp node in vddd vddd sg13_hv_pmos w=1u l=0.5u
xinn node in vss vss sg13_hv_nmos w=0.5u l=0.6u

* output inverter on VDDD
* Thick oxide here too, so its PMOS turns on no earlier than the input PMOS
* as VDDD comes up, and out stays low through the ramp.
xoutp out node vddd vddd sg13_hv_pmos w=1u l=0.5u
xoutn out node vss vss sg13_hv_nmos w=0.5u l=0.6u

* complement
xbufp_b out_b out vddd vddd sg13_lv_pmos w=1u l=0.13u
xbufn_b out_b out vss vss sg13_lv_nmos w=0.5u l=0.13u

* wire load
cwire node vss 2f
cwire_out out vss 5f
cwire_outb out_b vss 5f

.ends level_down
