* Loop gain T from a voltage and a current injection at one break point
* (Middlebrook): the caller leaves the voltage return ratio tv and the current
* return ratio ti as vectors of the current ac plot, each with the sign that
* makes it positive for negative feedback. Prints the gain and phase at the
* lowest frequency, the first unity-gain crossing and the phase margin.
* A loop whose phase at the lowest frequency is not within 90 degrees of zero
* feeds back positively there and has no margin to read: that is an error, as
* is a loop that never falls through unity; both are checked before the
* measures run.
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let loop_low_db = tdb[0]
let phase_low_deg = tph[0]
echo "loop_low_db = $&loop_low_db"
echo "phase_low_deg = $&phase_low_deg"
if abs(phase_low_deg) ge 90
  echo "Error: loop gain phase at the lowest frequency is not near zero"
else
  if vecmin(tdb) ge 0 or loop_low_db le 0
    echo "Error: loop gain does not fall through unity"
  else
    meas ac ugf_hz when tdb=0 fall=1
    meas ac phase_ugf_deg find tph at=ugf_hz
    let pm_deg = 180 + phase_ugf_deg
    echo "ugf_hz = $&ugf_hz"
    echo "pm_deg = $&pm_deg"
  end
end
