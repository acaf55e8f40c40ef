* Output-to-replica current ratio at the last point of a transient that saved
* i(vout) and @rext[i]. IOUT flows out into the source vout, and the replica
* current into the resistor rext.

let ratio_point = length(i(vout)) - 1
let ratio_out = i(vout)[ratio_point]
let ratio_rep = @rext[i][ratio_point]
if ratio_out le 0
  echo "Error: no current flows out of IOUT"
end
if ratio_rep le 0
  echo "Error: no replica current flows into REXT"
end
let out_replica = ratio_out / ratio_rep
let i_out_ua = ratio_out * 1e6
let i_rep_ua = ratio_rep * 1e6
let vrext_v = v(rext)[ratio_point]
echo "i_out_ua = $&i_out_ua"
echo "i_rep_ua = $&i_rep_ua"
echo "vrext_v = $&vrext_v"
echo "out_replica = $&out_replica"
