Design failures
===============

Each entry is a failure met while designing or simulating, with its cause and
the fix that was taken. Figures come from schematic simulations at the named
corner.

Bandgap amplifier drives VREF, not the bases
--------------------------------------------

The plan had the error amplifier drive the npn bases. In the kit's model the
zero-TC base voltage of npn13G2 is only about 1.04 V, so a Brokaw cell with the
bases on the amplifier output cannot make 1.200 V. The amplifier now drives the
top of the output divider (VREF) and the bases sit on a tap of it. No port
changed.

Start-up did not release at -40 C
---------------------------------

A DC state at ss_cold sat at VREF = 0.73 V with 6 uA still injected, because the
start-up threshold was above the PTAT copy at cold. The leaker PMOS was made
longer, a 2:1 mirror was added to the threshold, and the divider current was
cut to 1.2 uA.

Bandgap cascodes in triode at ss_cold
-------------------------------------

The rhigh collector loads drop about 16% more at res_wcs and -40 C, which
pushed the cascodes into triode. The loads were shortened (1.3 V drop at tt)
and the amplifier's input pair widened at its 1 uA tail.

Reference operating point found the zero state at ss_cold
---------------------------------------------------------

In the startup bench the emitter nodeset was 0.1 V off at ss_cold, and the
solver fell back to the zero-current state, which would have made the VREF
error read against a wrong reference. Nodesets now sit only on nodes that hold
their value across corners, and the bench prints an error when the reference
point does not conduct.

Bandgap loop phase margin of 16 degrees at ss_cold
--------------------------------------------------

The first compensation (3 pF, 10 kohm) left 16 degrees at ss_cold, and the
1000 us ramp there stopped with "timestep too small". The Miller capacitor was
raised to 5.4 pF and its series resistor to 30 kohm.

DC sweeps of the whole circuit lost the operating point
-------------------------------------------------------

A DC sweep of the output voltage over the whole circuit stopped at 1.44 V with
"timestep too small" in the bandgap transistors, after gmin and source stepping
had failed. Line regulation and compliance are now read from slow ramps in one
transient (40 us per sweep, so that the loops track), which also avoids the
operating-point fallback at each point.

Trim search passed with no comparison node
------------------------------------------

The first DC trim search compared ``v(rext)`` with ``v(xdut.vcmp)`` inside an
``if``. With the node missing, ngspice took the condition as false without an
error and the search returned code 0. Its known-answer test caught it. The
difference is now formed in a ``let``, which fails loudly when a vector is
missing.

REXT kicked by the comparator turning on
----------------------------------------

Enabling the comparator kicks REXT by 83 mV through the large input gates, and
with 120 kohm and 2 pF the node needs about 3 us to settle. The logic raises
cmp_en together with rep_en at the start of its 4 us wait, so the kick has
settled before the first strobe.

Latch kickback reversed the first decision at ff_hot
----------------------------------------------------

The regenerative latch kicked the preamplifier outputs hard enough to reverse
a 6.5 mV difference on the first strobe at ff_hot. The preamplifier outputs
now carry 150 fF of MIM capacitance, the input pair is wider and shorter, and
the set-reset latch is driven through buffers.

Level-up margin at the supply crossing
--------------------------------------

With 4 um pull-downs the level-up switched only down to VDDD = 0.95 V at ss,
-40 C and VDDA = 3.6 V. The pull-downs are now 6 um wide, which moves that
point to 0.9 V.

Supply ripple through the trim gates
------------------------------------

With plain transmission gates, 50 mV at 1 MHz on VDDA moved IOUT by 0.9 to
1.24%, against 0.15% with quiet trim lines. An on NMOS couples VDDA into RS
through its channel charge and an off PMOS through its well. No gate size
within the 0.5% on-resistance share fixes it, so every gate line has an RC
filter (250 kohm, 1.2 pF) and the gates were made smaller.

Trim filter too slow for the search
-----------------------------------

With 1 Mohm in the gate-line filter, the gate charge still flowing into RS left
an error of 0.6 to 1.4 LSB 1.8 us after a bit was cleared. 250 kohm brings it
to 0.06 to 0.16 LSB.

V-to-I phase margin lost to the amplifier's mirror pole
-------------------------------------------------------

An 8/20 um PMOS load in the V-to-I amplifier put its mirror pole low enough to
leave 49 degrees at ff_hot. A 3/6 um load gives 65 to 70 degrees.

Sense resistor drift fit moved with the gates
---------------------------------------------

The larger on-resistance of the final gates, which drifts like rsil, pushed the
RS slope at code 32 to +3.4 ppm/K. The rsil length was fitted again (2.03 um
a step) to bring the slope at the midpoint of the resistor corners back to
zero.

Output dip when the replica is switched off
-------------------------------------------

Switching the replica leg off at the end of the search pulls the shared gate
node, and IOUT dips by 15% for about 0.3 us and recovers within 2 us (held-code
transient at tt). With DONE raised together with the switch-off, the first cal
run read IOUT 2.6% low half a microsecond after DONE. The logic now raises
DONE 64 clocks (2 us) after the replica and comparator are switched off.

Core start-up crawled for 20 us
-------------------------------

In the whole circuit VREF rose at about 0.03 V/us after the supply ramp, and
ready rose within 3 to 5 us while VREF was still 40% low, so the first cal run
searched against a wrong reference and ended at code 15 with IOUT 11.8 uA (tt).
The error amplifier's tail comes from the PTAT current, so at start-up it slewed
its 5.4 pF Miller capacitor with a fraction of its 1 uA. The start-up now draws
a boost of about 3 uA from the PTAT diode while the core is off, the amplifier's
tail is 3 uA with source resistors that keep its gain-bandwidth where it was,
and ready waits for a timer that starts once the core conducts.

Boost cut at once made the start-up relax
-----------------------------------------

With the boost switched off by the detector, VREF fell from 1.2 to 0.98 V at
ss_cold as every bias current dropped fourfold at once, the detector fell back,
and the start-up cycled for more than 30 us (1 us ramp). At ff_hot the release
came while the collector nodes still sat at VDDA, the amplifier's input pair was
off, and the run stopped with "timestep too small". The boost gate is now let
go when the core conducts and walked down by a small sink, so the boost fades
over a few microseconds; the detector holds while it fades, and ready follows
a timer of about 3 us.

Start-up cycled at low supply on a slow ramp
--------------------------------------------

On the 1 ms ramp at ff_hot the detector released at VDDA = 1.35 V, where the
collector nodes sat at VDDA and the amplifier could not take over. The core
fell back, the start-up injected again, and it cycled with a period of about
9 us until the run stopped with "timestep too small" at an npn13G2 near
1.5 V. A looser reltol only moved the stop and broke the other runs. A supply
monitor now holds the detector low until 0.32 of VDDA drives an npn with a
240 kohm emitter resistor to the threshold current: about 1.5 V at ff_hot,
2.0 V at tt and 2.6 V at ss_cold in block runs, above which the core takes
over. A downward ramp at ff_hot showed that, once running, the core holds VREF
down to 1.9 V.

Supply monitor npn saturated
----------------------------

The first supply monitor drove its npn's base from the divider with only a
0.4 uA pull-up on the collector, so above the threshold the npn sat deep in
saturation; on the line sweep at ss_cold the run stopped with "timestep too
small" at that npn. The npn now has an emitter resistor, a PMOS mirror as its
load and a cascode whose gate sits at 0.6 of VDDA, which keeps its collector
above its base.

Detector threshold rose with the supply
---------------------------------------

The detector's threshold comes from a long PMOS with its gate at VSS, so it
grows with VDDA. On the line sweep at ss_cold, above 3.3 V it reached the core
current, det fell, ready dropped and the start-up injected again. The
threshold was halved (about 40% of the core current at tt), and the supply
monitor got hysteresis so that it releases cleanly on a slow ramp.

Whole-circuit operating point
-----------------------------

With all blocks in one netlist ngspice finds no DC operating point by gmin or
source stepping. Its transient fallback returned the zero state in the startup
bench, and after the start-up gained its boost it failed outright in the
tempco and psrr benches. The startup bench therefore reads its final values
from the end of the same run, 30 us after the start-up deadline, and the
held-code benches (tempco, psrr, dcsweep) power the circuit up from zero with
``uic`` for every trial code and temperature.

Nodesets became initial conditions
----------------------------------

The held-code benches kept their nodesets on VREF and the npn bases when they
moved to ``uic``. The runs then started with 1.04 V on the bases and every
other node at zero, and some of them stopped at t = 0 with "timestep too
small". The nodesets were removed from those benches.

Power-up transients stopped at a bandgap npn
--------------------------------------------

The tempco bench at tt stopped with "timestep too small" at a bandgap npn in
three of its 27 power-ups, at different points of the VDDA ramp (0.9 V,
2.7 V and 3.3 V). The stops are repeatable run for run, but they depend on the
analyses run before in the same deck: 20 C alone stopped at 9.07 us (VDDA
2.7 V, as the detector snaps high), while 20 C after the trim search ran
through. A 50 fF capacitor on the detector node cleared the tt sweep, but a
150 fF one failed at three other points, so it was not kept. A largest step of
20 ns instead of 50 ns, trap integration and a larger gmin each cleared the
20 C case, the last one by moving IOUT by 0.24%, while maxord = 2 and 60
Newton iterations a time point did not. With 200 Newton iterations a time
point (``itl4=200``, in the options of the project's configuration) the tt and
ss_cold sweeps ran through, but the ff_hot sweep still stopped in five of 27
power-ups, and in seven of 27 when each power-up started from a reset circuit.

Start-up fell back at ff below room temperature
-----------------------------------------------

The stops at ff_hot were not numerical alone. At ff and 0 C, on the 10 us
ramp, det rose at VDDA 2.6 V with VREF at 0.85 V: the core ran at about 40% of
its current, its collectors still near VDDA, where the error amplifier's PMOS
pair is out of its input range. Once the injection stopped the core fell back
(VREF down to 0.62 V), det fell, and the injection came back as a step, where
ngspice stopped. A 0.2 uA floor current in the PTAT diode did not keep the
core up. The injection now takes its gate from the boost gate, so it fades
with the boost instead of stopping. In the same case the core still falls back
once and starts on the second try at VDDA 3.5 V, reaching 1.1955 V, and the run
goes through. The ready timer reached 0.70 V of its 1.37 V threshold during the
first try and was reset with det, so ready stayed low and rose at 12.5 us with
VREF 0.2% from its final value. The early release itself is still open: the detector's
threshold follows a long PMOS with its gate at VSS, not the core's current,
and a release that waits for the collectors to drop would remove the second
try.

With the injection faded and 200 Newton iterations, the tt sweep still stopped
once, at 70 C and VDDA 0.7 V, where the threshold reference's diode node
(nthr) sat a few mV below VSS. Every node now has 1e14 ohm to ground
(``rshunt``, 36 fA at 3.6 V) in the project's options. With the code held, the
27 power-ups of the sweep then ran through at each of the three corners, and
IOUT moved by less than 0.001%. A tighter abstol (1e-13) in its place stopped
once in each of the ss_cold and ff_hot sweeps.

Bandgap loop margin read from a loop that starts at 180 degrees
---------------------------------------------------------------

In the CI run of commit b3d451a the bgloop bench reported a phase margin of
289.8 degrees at ss_cold, and the row passed. VREF (1.2046 V), the collectors
(1.665 V) and the start-up (det high, boost off) looked right in both copies,
but the loop gain started at +179 degrees at 10 Hz (55.9 dB) where tt started
at -11.6 degrees (82.4 dB). The bench now reads a margin only when the phase
at the lowest frequency is within 90 degrees of zero, and fails otherwise.

Cause: the two copies of the loop (one for the voltage injection, one for the
current injection) shared one supply through 10 ohm. In copy 1 the injection
drives the amplifier output hard, its current moved the shared supply, and
copy 2's collectors, whose loads go to VDDA, followed it. At ss_cold the
bandgap core driven from a source alone has a differential gain of -3.2 from
VREF to the collectors, as at tt (-2.4); in the shared-supply bench its
response read +0.016. A 5 mV step on VREF from the same operating point
settled back in a transient, so the loop itself was stable. Fix: each copy has
its own 10 ohm supply. The ss_cold margin then reads 55.3 degrees from a loop
that starts at -12.9 degrees with 80.6 dB (``signoff sim`` of the bgloop bench at
ss_cold, schematic). At tt the margin moved from 72.4 to 61.7 degrees (CI
run of commit 404aa65).

V-to-I loop current return ratio with the wrong sign
----------------------------------------------------

The viloop bench combined its two injections with a current return ratio of
the wrong sign. The error hides when the load side of the break, the
amplifier's gate, is a far higher impedance than the source side, which is
why the margins looked plausible (68.3 degrees at tt in the CI run of commit
b3d451a). The loop measurement is now one file shared by bgloop and viloop,
with known-answer cases: an ideal two-pole loop broken between equal 1 kohm
source and load impedances, where both return ratios differ from the loop
gain, must read 51.9 degrees, and a loop with positive feedback, one that
never reaches unity gain and one with no current return ratio must fail. With
the sign corrected viloop reads 66.2 degrees at tt (``signoff sim``, schematic).

Error amplifier out of its input range when slow and cold
---------------------------------------------------------

At ss, -40 C with res bcs and hbt wcs the start-up relaxed for 35 us on the
10 us ramp at VDDA 3.3 V, and at 3.0 V VREF was 8.4% off at the deadline with
482 nA still injected (``signoff sim`` of the startup bench, crossing corner
ss_cold_bcs). The amplifier's tail node sat at VDDA. Its PMOS pair needed the
collectors' common mode plus a VSG near 1 V plus the source resistors' drop
below VDDA, but at res bcs the rhigh loads drop only about 1.1 V, and before
the core conducts the collectors sit at VDDA. No load drop fits both the
resistor corners and the cascodes' headroom. The input pair is now NMOS,
whose range reaches VDDA. The same runs then read 0.002% at the deadline
with 0.3 nA injected, and the ff, -40 C, 3.0 V case read 0.0008%.

PMOS second stage let the ripple through
----------------------------------------

The first NMOS-input amplifier drove VREF from a PMOS common-source stage,
whose Miller capacitor ties its gate to the output at 1 MHz, so VDDA ripple
reached its VSG. IOUT moved by 1.72% for 50 mV at tt (psrr bench). The pair
now folds through cascoded PMOS sources into an NMOS mirror, and the second
stage is the VSS-referred NMOS stage of the first design. The psrr bench at
tt then read 0.72% with the wider trim gates and 0.56% with the old ones, the
same as before the change, and VREF moved by 7 mV peak to peak in both.

Detector released at 40% of the core current
---------------------------------------------

The detector compared a PTAT copy with a threshold from a long PMOS, which
grows with VDDA, so at ff below room temperature det rose with the core at
40% of its current and the core fell back once. det now rises once both
collectors are pulled about |VTP| below VDDA, through two PMOS in series with
their gates on c1 and c2. The ff, -40 C, 3.0 V start-up on the 1 and 10 us
ramps then ran with a single release.

Calibration below the supply range
----------------------------------

The supply monitor released ready near 2.0 V at tt, and with VDDA held at
2.05 V the search ran to DONE and ended one step high, because the trim gates
are weak there. ready now also needs a supply-good comparator that holds it
low until a tap of VDDA passes VREF, with about 50 mV of hysteresis. A first
tap at 3/7 (2.80 V) left too little room, since at ss, 85 C with res bcs the
gates' share is 0.532% at 2.70 V and 0.494% at 2.75 V (trim bench), and a
3 sigma VREF spread moves the trip by about 50 mV. The tap is now 5/12 of
VDDA, about 2.88 V rising, and a project row holds the trip on the 1 ms ramp
between 2.75 and 3.0 V.

Trim gates over their share at the low supply
---------------------------------------------

The gates' summed on-resistance was 0.775% of RS at ss, 85 C, 3.0 V with res
bcs (trim bench at the crossing corner ss_hot_bcs), against a 0.5% share.
Twice the NMOS width met it (0.389%) but raised the ripple at tt from 0.56 to
0.72% and at ff_hot to 0.88%, because a gate that is on couples VDDA through
its channel charge into RS. The NMOS is now 54 um at the shortest hv length
of 0.45 um, which lowers its resistance for less gate area, since R scales
with L/W and the area with W times L. The gates never see more than 2.6 V.
The share is then 0.369% at that corner and 0.200% at tt, and the ripple at
tt 0.59%. The PMOS halves were left at 14 um, since doubling them lowered the
share by only 0.02%. The compensating rsil lengths were fitted again to the
gates at tt (4.64 and 3.55 um).

Hysteresis loop stopped the slow ramp in the cold
-------------------------------------------------

With the new start-up, the 1 ms ramp at ss and ff at -40 C stopped with
"timestep too small" at a bandgap npn as the supply-good comparator tripped,
at 2.89 to 2.92 V (startup bench at ss_cold, ff_cold and ss_cold_bcs). Runs
with all nodes saved showed the comparator's output inverter and the
hysteresis switch moving, and nothing else. Limiting det's pull-up, 50 fF on
det and on the comparator's output and a bias of its own for the comparator
each moved the stop to another snap of the start-up logic. So did gear order
2, trapezoidal integration, trtol 40, reltol 1e-3, gmin 1e-11, chgtol 1e-13
and 1e-12, KLU, pivrel 0.1, self-heating on, 1e12 ohm from every node to
ground in place of 1e14 ohm, and a largest step of 50 ns in place of 0.2 us;
a run that went through with one of them stopped again after a small change
elsewhere. Without the hysteresis devices the ff and ss cases ran through. The
hysteresis is now switched by ready, so the loop closes only after the timer
has seen the supply good for 2 to 4 us, and the timer's current copy runs all
the time into its reset switch rather than being switched onto the timer,
which had kicked the PTAT node at each release. With both, the ff, -40 C,
3.0 V and the ss, -40 C, 3.3 V res bcs ramps ran through, ready rising at
2.89 and 2.93 V. The 1e12 ohm shunt and the 50 ns step were kept.

Dummy npn of the drawn core stopped the power-up
------------------------------------------------

The first extraction of the drawn bandgap core kept the 48 dummy npn13G2 of
the array's ring, all four terminals on vss. With it the 10 us power-up at ss
with res bcs and hbt wcs stopped with "timestep too small" at an npn, at
-40 C and at 27 C, at 10.9 and 11.1 us (startup bench of ``make crossings``),
while the schematic core ran through. The same run with the dummies taken out
of the netlist read VREF 0.002% from its final value. A device with every
terminal on one net carries no current, and LVS drops it, so our extraction
now leaves such npn out.

Extracted sense resistor slowed the benches
-------------------------------------------

With signoff's extraction of the sense resistor (4840 capacitors, 3943 of
them under 0.1 fF, and the 150 resistors of the dummy ring) one cal run took
more than 17 minutes with eight runs sharing the machine, against 5 min 20 s
on schematics, and the whole CI run would have passed two hours. The trim
bench alone took 520 s. Our own extraction now serves both blocks: it leaves
out capacitors under 0.1 fF (6% of the capacitance) and every device with all
its terminals on one net. The trim bench then took 50 s, and LVS still
matched.

Power-ups of the held-code benches stopped near the supply-good trip
--------------------------------------------------------------------

In the clean-clone CI run of commit f8b2e07 the held-code benches, which
power the whole circuit up from zero on a 10 us ramp for each trial code and
temperature, stopped with "timestep too small" at an npn of the extracted
core between 9.2 and 10.2 us, with VDDA between 2.7 and 3.0 V: one of the 27
tempco power-ups at tt, three at ff_hot, and one power-up of the psrr bench's
trim search at ff_hot. signoff voided those runs, so tempco and ripple were
not measured there. The start-up bench's own 1, 10 and 1000 us ramps ran
through at every corner in the same run. The cause is not found. It is the
hazard of the 1 ms ramp above, met now on the fast ramp with the extracted
core. The three stopped tempco points of ff_hot (-20, 60 and 65 C, with the
code held at 42) stopped again in a deck of their own, at the same times, and
all three ran through once the supply-good comparator's first inverter was
made weak (L = 8 um) with about 50 fF on its output, and the NAND that
releases the timer was given long devices and about 50 fF, so these edges
take some 100 ns. Both changes are in the start-up. The tempco bench also
averaged an empty window after such a stop and printed zero current for the
point. It now prints an ngspice error for a power-up that did not reach its
end, so such a run is void rather than wrong.

In the same run the bgloop bench at tt found its operating point only through
ngspice's transient fallback, in a state whose loop gain starts at +172 deg,
and refused it. Nodesets on the folded amplifier's new nodes (d1, d2, f1,
vcp, cp1, nb and the collectors) gave 53.8 deg at tt and 48.1 deg at ss_cold
in hand runs of the same decks, but at ff_hot the same set gave the +172 deg
state, and other sets failed elsewhere.

Extracted netlists changed order from build to build
----------------------------------------------------

The clean-clone CI run of commit c52ed6d stopped a tempco power-up at tt with
"timestep too small" at an npn of the extracted core (3.2 us into the run,
VDDA 0.74 V), while the same bench at the same commit ran through on the
working tree (``signoff sim signoff/pyrcal.toml tempco --corner tt``: 23.7
ppm/K). The two extracted netlists held the same 322 capacitors of the core
and 897 of the sense resistor, with the same values, but Magic had written
them in another order and with their two nodes swapped at random. The order of
the circuit matrix follows that of the netlist, and with it the simulator's
path through a stiff power-up. layout/extract.tcl now writes each capacitor
with its nodes sorted, sorts the capacitors and numbers them afresh, so two
builds give byte-identical netlists and a run on the working tree repeats on
a clean clone. This does not mend the power-up hazard above; it makes it the
same on every build.

The bandgap loop was read from an operating point that was not one
------------------------------------------------------------------

In the clean-clone CI run of commit c80c874 the bgloop bench at tt read a loop
gain of 79 dB at +169 degrees at 10 Hz and refused it. Its operating point had
come from ngspice's last fallback, a transient operating point, after Newton,
gmin and source stepping had failed from the bench's nodesets, which still
named nodes of the first error amplifier. Two things were found
(hand runs of that deck at tt, schematic bandgap and extracted one alike):

- The figures of the earlier runs (59 degrees at tt) came from a fallback
  transient of 10 us with the supply switched on at once, which ended with
  the start-up's timer still charging (3.10 V against 3.30 V settled). It was
  not a DC solution.
- With a settled transient operating point (a 10 us supply ramp and 40 us),
  the AC analysis read +180 degrees at 1 mHz, while a 1 mV step injected in
  the same loop in a transient was corrected by the amplifier within
  microseconds: the loop is negative. The AC analysis after ngspice's
  transient operating point does not agree with the circuit.

The same circuit with every node voltage of the settled power-up given as a
nodeset converged by Newton alone and read 53.8 degrees at tt and 41.2
degrees at ss_cold. The bench is now a command bench, bench/bgloop.tcl: a
power-up gives the nodesets, and the loop-gain deck fails if its operating
point needs the transient fallback. 41.2 degrees misses the 45 degree limit
at ss_cold; the Miller zero resistor was raised from 30 to 60 kohm (rppd,
120 um; 45 kohm since, see the last notes), which read 91.6 degrees at tt and 81.4 at ss_cold
(``signoff sim signoff/pyrcal.toml bgloop``, extracted core). At ff_hot no
operating point converged: Newton and gmin stepping fail from the power-up's
nodesets, also with every node inside the devices set, a stronger shunt
(1e9 and 1e10 ohm), or 1000 iterations, and a DC sweep of the supply from 0 V
stops at its first points. The ff_hot margin is not measured; it is on
signoff/pending.

Held-code power-ups stopped at low supply
-----------------------------------------

In the same CI run two power-ups of the held-code benches stopped with
"timestep too small" at an npn: the tempco run at ff_hot at 3.1 us (VDDA
0.70 V, a bandgap npn) and the first trim trial of the psrr run at tt at
3.6 us (VDDA 0.85 V, the supply monitor's npn). Every node of the stopped
psrr trial was smooth and far from any limit up to the stop, which followed
a run of regular 50 ns steps. The same deck with two lines fewer after the
stopped trial ran through, so the stop depends on the deck's text as well as
on the circuit. valgrind found no read of uninitialised memory in a 5 us run
of that deck. Of the power-ups in the CI runs so far, those that stopped all
used a 50 ns largest step, and none of those with 4 or 5 ns (cal, ripple)
did. The held-code benches now use a 5 ns largest step; with it the tempco
and psrr benches ran through at the three corners (``signoff sim
signoff/pyrcal.toml tempco psrr`` on the working tree). The cost is a tempco
run of about 15 minutes; its sweep was cut from 27 to 11 temperatures, which
the box method allows (bench/tempco.tcl gives the bound), and the trim
search of each power-up bench now also fails a stopped trial. The small
step does not cure the hazard: in the clean-clone CI run of commit 32e37da one
calibration (tt sample 10, 4 ns largest step) stopped the same way at 2.3 us,
VDDA 0.43 V, at a bandgap npn. The same deck stopped there again in a hand
run, and ran through with the step-function clock of the next note.

A host clock without breakpoints stopped the calibration runs
-------------------------------------------------------------

The host clock of the cal bench, a pulse source with 0.5 ns edges, sets four
breakpoints a period, and after each one ngspice restarts with small steps:
a calibration run at tt took 38661 time points, and one with the clock held
low 2.6 times fewer. Two clocks without breakpoints were tried. XSPICE's
d_osc driving the logic's clock directly stopped with "timestep too small" at
the VDDD source at 12.95 us, where the logic's first outputs switch, also with
a 1 ns delay on the logic's outputs (hand runs at tt). A step function of time,
``v = vddd * u(sin(2 pi 32 MHz t))``, through the input bridge ran the tt
calibration with 14733 time points to the same code and current (33,
10.0461 uA), but in the clean-clone CI run of commit d0083b7 every ss_cold
calibration (the nominal run and ten samples) stopped the same way at
14.9 us. With the logic's output edges at the bridge slowed from 0.3 to 1
or 2 ns the same ss_cold run went through to the same code and current (25,
10.1401 uA; hand runs of that deck), but there was no time left to run all 33
calibrations with it before the next CI run, so the pulse clock came back
for that run.
Slow clock edges are no way out either: a triangle or sine clock sits between
the bridge's thresholds at some time points, the bridge gives an unknown
state there, and the logic counts each 0-X-1 passage as two rising edges
(DONE came after 322 clocks in place of 578). A smoothed square wave,
``vddd (1 + tanh(8 sin(2 pi 32 MHz t))) / 2`` with 1.4 ns edges, did the same
less often: the deck of tt sample 10 reached DONE 19.9 us after the ramp in
place of 21.0 us.

The cal bench now has the step-function clock, and the logic's outputs reach
their buffers through the output bridge with 1 ns edges in place of 0.3 ns
(spice/pyrcal.sp). The deck of tt sample 10, whose power-up had stopped at
2.3 us with the pulse clock (above), ran through with it to code 32 and
10.0642 uA in 222 s (hand run of the CI run folder of commit 32e37da).
In the clean-clone CI run of commit 7d9275b all 33 calibrations ran through
(9.862 to 10.221 uA over the 30 samples) and the whole run took 35 min 30 s,
against 47 min 29 s with the pulse clock.

The 1 ms start-up at ff_cold stopped at the supply-good trip
------------------------------------------------------------

In the same run the start-up on the 1 ms ramp at ff, -40 C, 3.0 V stopped
with "timestep too small" at a bandgap npn at 964 us, with VDDA at 2.89 V,
where the supply-good comparator trips; the other eleven crossing start-ups
and all trim runs met. The largest step of the start-up bench, 50 ns on the
long ramps, is now 20 ns.

The 60 kohm Miller zero resistor slowed the cold start-up
---------------------------------------------------------

With the error amplifier's Miller zero resistor at 60 kohm, the start-up at
ss, -40 C, 3.3 V, res bcs, hbt wcs on the 1 us ramp left VREF 3.37 % off at
the deadline (clean-clone CI run of commit 32e37da). Once the core came up,
VREF rang between 0.97 and 1.23 V for 2 us while the detector rose, and then
climbed for another 2 us as the boost faded, so it came within 1 % only
0.4 us after the deadline. With 30 kohm the same deck read 0.036 %, but the
loop kept 41.2 deg at ss_cold. At 45 kohm (rppd 0.5 x 90 um) the ringing is
gone, VREF is within 1 % about 3.0 us after the ramp and reads 0.014 % at the
deadline, every one of the twelve crossing start-ups meets (worst 0.777 % at
ss, 85 C, 3.0 V, res bcs, 1 us ramp), and the loop keeps 74.4 deg at tt,
66.4 at ss_cold and 62.8 to 79.5 at seven crossing corners (``signoff sim``
on the working tree: the start-ups of signoff/pyrcal_crossings.toml on
schematics, bgloop with the extracted core). The clean-clone CI run of
commit 7d9275b gave the same start-up figures and the same margins at tt and
ss_cold; ``make crossings`` on that commit gave the same crossing margins. The zero now sits near 0.65 MHz, under
the 0.6 to 0.9 MHz crossover.

The bandgap loop at ff_hot had no operating point
-------------------------------------------------

At ff_hot (3.6 V, 85 C) the loop-gain deck of bench/bgloop.tcl found no DC
operating point, also with the 45 kohm resistor. The first attempts (KLU,
gmin of 1e-15 and 1e-10, looser abstol, reltol and vntol, 100 gmin or source
steps, no nodesets) ended in a transient fallback at VREF = 0.05 V, and that
was read as a dead core. The cause of that reading was the bench itself: the
loop deck took its supply from the power-up's ``dc {vdd} pwl(0 0 10u {vdd})``
source, and an operating point sees a pwl at its value at t = 0, so every
fallback solved an unpowered circuit.

With a plain DC supply, Newton still failed at ff_hot, and so did dynamic
gmin, true gmin and source stepping. The transient fallback landed on
VREF = 1.19324 V with the detector high, 80 uV from the power-up's
1.19316 V, but its AC analysis read +175 deg at 10 Hz, the loop of an
inverted amplifier. Why the AC after ngspice's transient operating point
disagrees with the circuit was not examined. More iterations, tighter or
looser tolerances, KLU, shunts of 1e9 and 1e10 ohm, a longer power-up, a
pull-up on the start-up's injection gate and the start-up taken out did not
give a Newton solution.

The cause is the kit's npn model, not the circuit. We bisected with Newton
iteration alone (``optran 1 0 0 0 1n 0`` in the control section turns off
the gmin, source and transient fallbacks, and a failed point then prints its
last node voltages). The last Newton iterate of one copy of the loop was
within 5 uV of the power-up's state at every node, so the iteration was
cycling near the solution. The error amplifier, the bias and the start-up,
each alone with its ports held by sources at the power-up's voltages,
converged. The bandgap alone failed, also with its collectors, emitters and
cascode gate held, with linear resistors in place of rhigh and rppd, and
with its MOS and capacitors removed. One npn13G2 alone with its three
terminals held is enough:

.. list-table:: One npn13G2 at hbt bcs, VCB = 0.15 V, Newton alone, VBE from 0.30 to 0.70 V
   :header-rows: 1

   * - Temperature
     - VBE that fails
   * - -40 and 0 C
     - none
   * - 27 C
     - 0.30 V
   * - 50 C
     - 0.30 and 0.35 V
   * - 60 C
     - 0.30 to 0.50 V
   * - 70 C
     - 0.30 and 0.35 V
   * - 80 C
     - 0.30 to 0.49 V
   * - 85 C
     - 0.30 to 0.48 V

At 85 C a VBE of 0.44 V or less fails at every VCB from -0.1 to 2 V. The
bandgap's 8x side runs at VBE = 0.474 V, about 40 nA a device, at ff_hot.
The irregular pattern in temperature is that of a Newton cycle, not of a
missing solution. In a scratch copy of the model, ``rci = 0`` (no
quasi-saturation epi model) or ``avc1 = 0`` (no avalanche) made the single
device and a whole copy of the loop converge by Newton, to VREF = 1.19316 V.
The cycle starts from ngspice's first VBIC guess (VBE at the critical
voltage and VBC at minus that). With the instance flag ``off`` the device
starts at 0 V instead, and every case of the table converges. Every node of
the circuit has its DC path. These were hand runs on the ff_hot header and
cells of ``signoff sim`` bgloop at commit 7621636 (extracted bandgap core).

The bench now runs a trial operating point by Newton alone from the
nodesets. Where it fails, every npn of both copies is started off (``alter``
lines built from the npn instances of the power-up's raw file,
bench/bipolar_off.tcl) before the loop deck's operating point and AC run.
Off is no cure everywhere: at ss_cold it sent Newton astray (node voltages
past 100 V), so the default guess stays first. The acceptance in
bench/op_check.tcl is unchanged and applies to both the operating point and
the AC run's own.

Started off where the trial fails, the loop converges by Newton at every
corner we ran, on the power-up's state, and the margins at tt and ss_cold
are those of the default start. At tt the off start was also run by hand on
the same deck, and it gave the same 74.41 deg and 716 kHz.

.. list-table:: bgloop after the change (``signoff sim``, commit 1e4efea, extracted bandgap core, schematic amplifier, bias and start-up)
   :header-rows: 1

   * - Corner
     - npn start
     - VREF at the operating point
     - VREF after the power-up
     - Crossover
     - Phase margin
   * - tt
     - default
     - 1.20002 V
     - 1.20002 V
     - 716 kHz
     - 74.4 deg
   * - ss_cold
     - default
     - 1.20456 V
     - 1.20456 V
     - 763 kHz
     - 66.4 deg
   * - ff_hot
     - off
     - 1.19316 V
     - 1.19316 V
     - 627 kHz
     - 76.0 deg
   * - ff_hot_3v0
     - off
     - 1.19315 V
     - 1.19315 V
     - 609 kHz
     - 74.6 deg
   * - ff_wcs_hot
     - off
     - 1.18587 V
     - 1.18587 V
     - 634 kHz
     - 82.1 deg

tt, ss_cold and ff_hot ran with signoff/pyrcal.toml, the two crossings with
records/pyrcal_records.toml. The circuit did not change, so the start-up
bench was not rerun, and no clean-clone CI run has been made of this
commit. A bench takes about 50 s, against 128 s for the failing ff_hot run
before.


The search leaned towards clearing bits
---------------------------------------

At each strobe the replica current was below what the same code gives once
held, by up to 0.72% at tt and 1.74% at ss_cold (``make cal-strobe`` on
commit b567d9e, bandgap core and sense resistor extracted, doc/settling.rst),
so a decision near a step boundary cleared the bit. At ss_cold the
calibration ended on code 25 (10.140 uA), where the held code keeps bit 1
and gives 26. Turning the replica and comparator on moved the held current by
at most 0.001%, so all of it was settling. The NMOS gate of a cleared bit
rose through its 250 kohm filter (0.35 us at tt), the V-to-I loop with its
0.43 MHz crossover followed RS late, and REXT followed the legs late again.

A faster filter alone is not enough. In hand runs of a deck that steps the
trim pins through the search's codes (tt, sense resistor extracted, not
committed), a 15 kohm filter resistor brought the worst strobe to 0.10%. In a
held-code deck like the psrr bench, 50 mV of supply ripple at 1 MHz then
moved IOUT by 0.78% in place of 0.58%, and by 1.51% with a loop fast enough
for bit 4. The filter now keeps its
resistor for the ripple, and the edges go past it. A PMOS switch from trim_b
charges the NMOS gate while its own gate is still low after a bit is cleared,
and an NMOS switch on trim holds the gate at trim_b while the bit is set.
With the old diode in that place the gate fell its last 0.8 V through the
filter and coupled into RS through its overlap, 0.011% at the strobe at
ss_cold in the same hand runs. The PMOS gate's resistor went from 250 to
90 kohm, since the slow rise of a set bit's PMOS gate couples through its
accumulated channel (0.03% there). The V-to-I amplifier runs 6 uA tails with
a MIM capacitor across its rppd degeneration, whose zero sits on the sense
node's pole, and the NMOS filter capacitor was doubled because the faster
loop passes more of the ripple to IOUT.

On commit 00dba98 the record reads at most 0.041% (ff_hot, bit 4), every held
decision agrees with the search, and the calibration ends on 33, 26 and 42 at
tt, ss_cold and ff_hot, the codes of the held-code search in the psrr bench.
The ripple reads 0.726, 0.585 and 0.715% there (psrr bench, the same commit).

Larger steps in the calibration run let the logic run ahead
-----------------------------------------------------------

A calibration takes about 200 s of one core, two thirds of its 14207 time
points at tt set by the 4 ns largest step. Hand runs of the cal deck tried
to cut that. With XSPICE's trtol put back from 1 to 7 (the ``xtrtol``
option) the tt run read the same code, current and DONE time with 18% fewer
Newton iterations, but at ss_cold and ff_hot Icarus printed "time reversal"
errors: ngspice had rejected a step after the logic had already been run to
its time. Largest steps of 8, 10 and 15 ns with trtol at 1 did the same at tt
(1, 6 and 5 such errors), and 6 ns gave none at tt for 9% fewer iterations.
KLU took 8% more iterations. None was kept. The run now pauses at DONE and
ends 1 us later (``stop when`` and ``resume``), which saved 6 to 16% of the
simulated time and gave the same figures at the three corners.


The held-code and start-up benches took most of the CI time
-----------------------------------------------------------

tempco and psrr powered the whole circuit up from zero for every trial code
and every temperature, 17 and 6 power-ups of 25 us at a 5 ns largest step,
and the 1 ms start-up took all of its 51700 steps at its 20 ns limit, which
the supply-good trip needs but the rest of the ramp does not. Together they
were a third of the 331.7 core-minutes of the clean-clone CI run of commit
0d6a30d. The held-code benches now power up once and solve each trial code
and temperature as a Newton operating point from the settled state
(bench/held_op.tcl). At ff_hot those points failed from ngspice's default
junction start, as the bandgap loop did, and are solved again with every npn
started off. A plain 100 ns step on the 1 ms ramp stopped at the trip with
"timestep too small" at a bandgap npn (tt), so the start-up bench adds a
step marker there: a sine current into a capacitor of its own while VDDA is
between 2.7 and 3.05 V, which holds the step near 18 ns through the
truncation-error control and lets the rest of the ramp run at 100 ns. At tt
the three benches went from 723, 317 and 369 s to 115, 99 and 129 s of one
core with the same figures (README, Held-code and start-up benches).

The logic searched before VDDA was up
-------------------------------------

level_down was a cross-coupled PMOS latch on VDDD whose two pull-downs took
their gates from VDDA. Below about 0.7 V of VDDA neither pull-down conducts,
so the latch kept whatever state the VDDD ramp and mismatch gave it. With the
analog part alone at the reset code, VDDD up in 1 us and VDDA still near
0 V, ready read high at the logic in each of four mismatch samples at tt. A
host may release RST_N once VDDD is valid, so the logic then ran its whole
search on a comparator that it also read through such a latch and raised
DONE before VDDA had started. In ``cal_vdda_late`` (RST_N at 1.5 us, VDDA
on a 10 us ramp from 25 us, tt, two samples) DONE rose at 19.6 us with VDDA
at 0.1 mV, and once VDDA was up the code 0 gave 14.857 uA and the code 63
7.740 uA. The cal bench releases RST_N after the ramp, the supply-order
records ran without mismatch, where the latch powered up low, and the
start-up bench read the last rise of ready, so none of them showed it.

Both level-downs are now two inverters on VDDD with thick-oxide gates, which
hold no state, so out reads low whenever the VDDA side does not drive in
high. A first cut with a thin-oxide output inverter was not enough. With
VDDA off nothing drove in, and the input PMOS's gate coupled it up to
0.35 V with the VDDD ramp, so the logic side of ready rose to 0.7 V at
0.27 us (start-up bench, tt, 1 ms ramp, first rise). The output inverter is
now thick-oxide too, and a long NMOS with its gate on VDDD holds in at VSS
with 0.1 to 0.3 uA, which the VDDA side draws while it drives in high (about
1.2 uW at tt for the two shifters). The start-up bench now reads the first
rise of ready. In hand runs of the working tree of commit d66aec5,
``cal_vdda_late`` ended on code 33 at 10.014 uA (sample 1) and code 32 at
10.131 uA (sample 2), with VDDA at 3.300 V when DONE rose. Over three
samples the 1 ms start-up at tt read the first rise of ready at 2.885 to
2.932 V of VDDA. The slowest comparator decision went from 2.41 to 4.17 ns
(ss_cold, 3.0 V), and the cal bench at tt read 229.4 uW in place of
228.2 uW, with the same code, current and DONE time. The clean-clone CI run
of that commit read the same for cal_vdda_late, the comparator and the cal
bench.
