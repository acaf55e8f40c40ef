* time at which IOUT is read: 1 us after t_edge_s (DONE), but never before
* VDDA has been up for 10 us, so that a DONE raised before VDDA came up is
* judged on the current that the host then gets
let t_read_s = t_edge_s
let t_vdda_up_s = ramp_end_s + 10u
if t_read_s < t_vdda_up_s
  let t_read_s = t_vdda_up_s
end
let t_read_s = t_read_s + 1u
