* VDDA at the first rise of DONE through half of VDDD
meas tran vdda_at_done find v(vdda) when v(done)=$&half rise=1
let vdda_at_done_v = vdda_at_done
