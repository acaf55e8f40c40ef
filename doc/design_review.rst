Design review
=============

The plan was reviewed before design work by reading and hand calculation, and
later by a second reading of the plan against the specification. Each row is a
failing case that was shown, the fix taken, and the test or run that covers it
today. "Not yet" names the part of the work that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Every npn13G2 instance draws its own IS mismatch whatever its Nx, so a
       1:8 pair of one and eight devices leaves VREF with about 2% sigma,
       which calibration cannot remove because VREF is also the comparator's
       reference.
     - blocks accuracy
     - The pair is built from 16 unit-side and 128 8x-side separate Nx = 1
       instances. The unit side grows to 24 or 32 if the mismatch runs ask
       for it.
     - accuracy row, 10 mismatch samples at each corner (``signoff run``)
   * - 2
     - A search that keeps a bit while the current is high ends a whole step
       high, and a bypassed section leaves its gate in series, so the step
       from code 31 to 32 is 1.33%.
     - blocks accuracy
     - The comparator compares against VCMP, 0.5% below VREF, so the search
       rounds to nearest. Each section is 2^k LSB plus its own gate's
       on-resistance.
     - trim bench (every step from 0 to 63), cal bench prints the final code
   * - 3
     - The logic samples two clocks after the strobe falls, when a
       regenerative latch has already reset, so every decision reads the
       reset level and the code ends at 0 or 63.
     - blocks accuracy
     - A set-reset latch behind the regenerative latch holds the decision
       until the next strobe.
     - comparator bench (+-0.5 mV in both orders, read at the sampling clock);
       logic bench (bench/logic_tb.sv, CI), whose model comparator resets
       while the strobe is low and holds its decision in a set-reset stage
   * - 4
     - Resistor corners move the rppd body but not its heads, so 0.5 um units
       leave RS at +42 and -38 ppm/K at the outer resistor corners.
     - costs margin
     - Units about 1 um long, with rsil in the ratio fitted to the midpoint of
       the resistor corners.
     - trim bench prints the unit TCs and RS drift, tempco bench at every
       corner; the tempco bench at res_wcs with hbt_bcs was not run
   * - 5
     - Sections at the VSS end leave the PMOS half of each gate off and couple
       VDDA ripple through its well into RS, and the bottom NMOS sees 3.6 V
       from gate to source.
     - costs margin
     - Sections at the VREF end, PMOS wells on their own section node.
     - psrr bench at every corner, trim bench
   * - 6
     - sg13_hv gates are rated 3.3 V at 27 C but level shifters and the latch
       see 3.6 V at ff_hot, and the npn13G2 minima (BVCEO 1.4 V, BVEBO
       1.0 V) are tighter than the specification's 1.5 V.
     - minor
     - Long-channel full-swing devices (NMOS L >= 0.6 um, PMOS L >= 0.5 um),
       cascoded bandgap collectors, the 3.6 V exposure stated in the
       datasheet.
     - npn_junctions row of the startup bench at every corner and ramp; the
       bench also prints the largest sg13_hv gate voltage
   * - 7
     - If VDDD arrives after RST_N is released, the flip-flops start with no
       reset and DONE can rise with any code.
     - minor
     - RST_N is a VDDD-domain signal that the host holds low until VDDD is
       valid.
     - supply-order cases of ``make records`` (VDDD 5 us after VDDA and
       VDDA 5 us after VDDD, both code 33 at tt, doc/crossings.rst); the
       logic bench asserts RST_N mid-search and the reset test holds every
       output known with the inputs unknown (CI)
   * - 8
     - A 1 ms ramp with the logic running costs over an hour of CPU, and a
       planted fault on a sampled row reruns 33 cal runs.
     - CI time
     - The startup bench is analog only with the clock still. Only cal runs
       the logic; the other benches find the code by the same search made of
       short power-up transients with each trial code held. Faults sit on
       short rows.
     - CI time printed by ``.ci/run``
   * - 9
     - Accuracy, tempco and ripple are bound to extracted transistors, but
       every bench simulates schematics, so a drift moved by wiring in the
       core or the resistor chain would pass unseen.
     - blocks release
     - The figures of the three rows are marked as schematic figures in the
       README, and the release stays open on the ``layout`` entry of
       ``signoff/pending`` until the bandgap core and the sense resistor are
       drawn, with kind analog configurations, and their extracted netlists
       are in the cal, tempco and psrr decks. Should a row fail, it is listed
       by its own key.
     - bandgap core and sense resistor drawn (layout/bandgap.tcl,
       layout/sense_resistor.tcl), DRC, LVS and a block row each in
       ``signoff/bandgap.toml`` and ``signoff/sense_resistor.toml``; cal,
       tempco, psrr, bgloop, trim and the other decks of
       ``signoff/pyrcal.toml`` simulate the extracted netlists (CI)
   * - 10
     - VDDA and VDDD are independent, but the corners move them together. A
       level-up is weakest at ss, -40 C, VDDA 3.6 V and VDDD 1.08 V, where its
       NMOS has little overdrive against strong PMOS pull-ups. A stuck shifter
       would let the logic raise DONE with a wrong code.
     - blocks accuracy
     - The comparator bench, which drives the strobe through the level-up and
       checks a trim-line level-up, also runs at VDDA 3.0 and 3.6 V at every
       corner. The cal bench is run at the ss_cold crossing by ``make
       crossings``.
     - project row ``level_shift`` and the comparator rows at VDDA 3.0, 3.3
       and 3.6 V at every corner (CI); the cal crossing at ss_cold, VDDA
       3.6 V, VDDD 1.08 V ended at code 24 with DONE high and 10.137 uA
       (the cal line of ``make crossings``, run once, outside CI)
   * - 11
     - At ss, -40 C with res bcs and hbt wcs the start-up relaxes for 35 us
       after a 10 us ramp and ready rises with VREF 15% low after a 1 us
       ramp. At ff, -40 C, 3.0 V VREF is still 5 to 8% off at the deadline
       with 300 to 600 nA injected. The error amplifier's PMOS pair leaves
       its input range, and det releases at a share of the core current that
       depends on VDDA.
     - blocks accuracy and start-up
     - NMOS input pair folded into an NMOS mirror, so the input range
       reaches VDDA and the second stage stays VSS-referred. det rises once
       both collectors are pulled down, with a current-limited pull-up.
     - rows ``startup_crossed``, ``startup_release_crossed`` and
       ``npn_junctions_crossed`` of ``signoff/pyrcal_crossings.toml`` at
       ss_cold_bcs (3.0 and 3.3 V), ff_cold and ss_hot_bcs on the 1, 10 and
       1000 us ramps (CI); ``make crossings``, doc/crossings.rst
   * - 12
     - ready rises near 2.0 V of VDDA at tt, 1.5 V at ff_hot and 2.6 V at
       ss_cold, and with VDDA held at 2.05 V the search ends one step off.
     - costs accuracy
     - A supply-good comparator against VREF, 5/12 of VDDA with hysteresis,
       holds ready low below about 2.9 V.
     - project rows ``supply_good`` (locked corners) and
       ``supply_good_crossed`` on the 1 ms ramp, between 2.75 and 3.0 V (CI);
       the staircase supply and 100 us ramp cal runs of ``make records``
   * - 13
     - The trim gates' share is 0.52% at tt and 3.0 V, 0.62% at ff, 85 C,
       3.0 V and 0.78% at ss, 85 C, 3.0 V with res bcs, while the
       trim_gates row ran only at each corner's own supply.
     - breaks trim_gates
     - NMOS halves 54 um at L = 0.45 um, which costs less gate area, and so
       less ripple, than doubling the width at 0.6 um. Compensating rsil
       fitted again.
     - row ``trim_gates_crossed`` at VDDA 3.0 and 3.6 V at every crossing
       corner (CI); ``trim_gates`` and ``ripple`` at the locked corners
   * - 14
     - 270 fF on the base net of the npn array moves the bandgap loop margin
       from 61.7 to 55.7 deg at tt, and the drawn array will add about that.
     - costs margin
     - The base runs on metal5 row buses away from the emitter tracks, 138 fF
       extracted. Read from a true DC operating point (row 16), the extracted
       core with the 30 kohm Miller zero resistor kept 53.8 deg at tt and
       41.2 at ss_cold. The resistor is now 45 kohm (row 18): 74.4 deg at tt
       and 66.4 at ss_cold (clean-clone CI run of commit 7d9275b).
     - ``bandgap_loop`` row on the extracted core (CI), at ff_hot since the
       operating point of row 19
   * - 15
     - CI took 25 min 21 s before the extracted core, the crossing
       configuration and the layout checks were added.
     - CI time
     - Each configuration's time is printed by ``.ci/run``, which now runs
       the configurations side by side. Our extraction leaves out capacitors
       under 0.1 fF and shorted dummies (trim bench 520 to 50 s); the tempco
       sweep has 11 temperatures in place of 27; the cal tail is 2 us
       shorter. The host clock is a step function of time without
       breakpoints, with the logic's output edges at 1 ns (doc/failures.rst),
       which cut the whole run from 47.5 to 34 to 35.5 min.
     - ``.ci/run``, which prints the time of each configuration (README).
       With the model bench, the logic bench, the flow and the planted
       faults the clean-clone run of commit 3622e42 took 57 min 17 s, some
       27 minutes above the 30 minute aim; the fault on the replica alone
       reruns the model bench at every corner (about 13 minutes)
   * - 16
     - The bandgap loop bench left its operating point to ngspice, whose
       last fallback, a transient operating point, gives an AC analysis that
       the circuit does not have (+180 deg at 1 mHz at tt, where a step in a
       transient showed the loop negative); the margins read before came from
       an unsettled state.
     - voids a row
     - bench/bgloop.tcl: a power-up gives every node voltage as a nodeset,
       the operating point must converge by Newton, and the run fails if it
       needs the transient fallback. Its raw-file reader has known-answer
       cases (tests/nodesets.tcl).
     - ``bandgap_loop`` row (CI); ff_hot, where no operating point
       converged, is measured since row 19
   * - 17
     - Power-ups with 50 ns steps stopped now and then with "timestep too
       small" at an npn at low supply or at the supply-good trip, and the
       order of Magic's capacitors, which changed from build to build, made
       a stop appear on one build and not on another.
     - voids runs
     - Our extraction writes capacitors in sorted order, so every build is
       the same. The held-code benches take 5 ns steps, the start-up bench
       at most 20 ns; the trim search fails a stopped trial.
     - every power-up bench in CI; the cause inside ngspice is not found.
       The calibration that stopped this way (tt sample 10) ran through with
       the step-function clock (clean-clone CI run of commit 7d9275b)
   * - 18
     - With the 60 kohm Miller zero resistor the start-up at ss, -40 C,
       3.3 V, res bcs, hbt wcs on the 1 us ramp rang and left VREF 3.37 %
       off at the deadline; with 30 kohm the loop kept 41.2 deg at ss_cold.
     - breaks startup_crossed
     - 45 kohm (rppd 0.5 x 90 um): 0.014 % there, and 66.4 deg at ss_cold.
     - rows ``startup_crossed`` (CI, every crossing corner and ramp) and
       ``bandgap_loop`` (CI); the bgloop crossings of ``make crossings``
   * - 19
     - The loop deck's operating point took the power-up's pwl supply at its
       0 V start, so every fallback solved an unpowered circuit and ff_hot
       read as a dead core. On a plain DC supply Newton iteration still
       cycled at ff_hot, in the kit's VBIC npn at 85 C and about 40 nA a
       device, from ngspice's default junction guess.
     - voids a row
     - The operating point and AC run see a plain DC supply and are
       accepted only from Newton iteration, with VREF within 1 mV of the
       power-up's last point and the start-up detector high
       (bench/op_check.tcl). Where a Newton trial from the default start
       fails, every npn starts off (bench/bipolar_off.tcl).
     - ``bandgap_loop`` row at every corner (CI); ff_hot_3v0 and
       ff_wcs_hot with ``signoff sim records/pyrcal_records.toml bgloop``
       (74.6 and 82.1 deg, commit 1e4efea)
   * - 20
     - The model was compared with the held-code trim search to whose runs
       it was fitted, so model_agreement read 0 % by construction, while the
       full calibration at ss_cold ended one code lower (10.140 against
       10.033 uA, 1.058 %).
     - the figure is wrong
     - The model bench runs the full calibration (cal deck, logic in
       d_cosim, comparator and strobes) at its corner and compares with it.
       The block figures come from a held-code run at that code; none comes
       from the calibration's own current.
     - ``model_agreement`` row (CI)
   * - 21
     - The search decided on a replica current that had not settled: up to
       -0.72 % (tt) and -1.74 % (ss_cold, bit 4) off the held state of the
       same code, after each cleared bit (trim gate through its 250 kohm
       filter, V-to-I loop crossing at 0.43 MHz, REXT's pad). Decisions
       leaned to clearing bits, and ss_cold ended at code 25, 10.140 uA.
     - costs accuracy
     - V-to-I tails of 6 uA with a zero on the sense node's pole (crossover
       1.2 to 1.6 MHz), NMOS trim gates turned on through a bypass switch,
       PMOS gate filter of 90 kohm. Worst strobe error 0.041 %; the
       calibration ends on the held-code search's code at tt, ss_cold,
       ff_hot and with REXT at -3 and +3 % (doc/settling.rst).
     - ``make cal-strobe`` record (commit 00dba98); ``function``,
       ``accuracy`` and ``model_agreement`` rows (CI)
   * - 22
     - The whole check used 331.7 core-minutes (clean-clone run of commit
       0d6a30d), so on a 2-core machine it passes CI's 120-minute limit.
       The tempco run alone took about 25 minutes of wall time.
     - blocks every landing on a small machine
     - tempco and psrr from Newton operating points after one power-up,
       the 1 ms start-up with small steps only around the supply-good trip,
       the cal run ended 1 us after DONE, the model bench without its six
       power-up search, and the replica fault on a 30 s ratio bench in
       place of the model bench.
     - the CPU line of ``.ci/run`` and README's table of each bench's
       core-minutes. The clean-clone runs of commits 14746c8 and 7b51023
       took 29 min 55 s and 32 min 55 s on 8 cores, and 224.8 and 249.3
       core-minutes, so the 200 core-minute budget is not met yet; the 36
       calibrations are about three fifths of it
   * - 23
     - With RST_N released and VDDA off, the level-down latch powered up
       with ready high, and DONE rose before VDDA (14.857 uA, tt).
     - blocks accuracy
     - Stateless thick-oxide level-downs with an input hold-down
     - rows ``late_vdda_accuracy`` and ``late_vdda_done`` (CI)
