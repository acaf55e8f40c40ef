* VDDA ramps from 0 at 25 us to 3.3 V at 35 us; DONE is a 1.2 V pulse
vdda_source vdda 0 pwl(0 0 25u 0 35u 3.3)
rdda vdda 0 1k
rdone done 0 1k
