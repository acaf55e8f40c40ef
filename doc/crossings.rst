Crossings
=========

The three locked corners pair slow transistors with high resistance and low
supply, and fast transistors with low resistance and high supply. A design
can fail between them, and the first start-up and trim gates did. We check
the crossings in two ways. ``signoff/pyrcal_crossings.toml`` keeps the cases
that failed at the review as rows in CI, and ``make crossings`` and ``make
records`` run the rest once, outside CI, from ``records/pyrcal_records.toml``.
Every figure below says which run printed it. All of them are schematic
figures except where the bandgap core and the sense resistor are marked as
extracted.

Crossing rows in CI
-------------------

``signoff/pyrcal_crossings.toml`` runs the startup bench on its 1, 10 and
1000 us ramps, the trim bench at VDDA 3.0 and 3.6 V and the held-code tempco
bench at four corners, on schematics:

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDDA
     - temperature
     - res, cap, hbt
   * - ss_cold_bcs
     - ss
     - 3.0 V
     - -40 C
     - bcs, bcs, wcs
   * - ss_cold_bcs_3v3
     - ss
     - 3.3 V
     - -40 C
     - bcs, bcs, wcs
   * - ff_cold
     - ff
     - 3.0 V
     - -40 C
     - bcs, bcs, bcs
   * - ss_hot_bcs
     - ss
     - 3.0 V
     - 85 C
     - bcs, bcs, wcs

Its rows are ``startup_crossed`` (VREF within 1% at the deadline),
``startup_release_crossed`` (at most 100 nA injected), ``npn_junctions_crossed``
(at most 1.5 V), ``supply_good_crossed`` (ready rises between 2.75 and 3.0 V
on the 1 ms ramp), ``trim_gates_crossed`` (at most 0.5%) and
``tempco_crossed`` (at most 120 ppm/K at ss_cold_bcs). The figures of the
last CI run are in the README.

``signoff sim signoff/pyrcal_crossings.toml startup`` of commit b20d273
(schematic, on the working tree) read these start-ups:

.. list-table::
   :header-rows: 1

   * - corner
     - VREF error at the deadline, 1 / 10 / 1000 us ramp
     - injection left, worst
     - VDDA at ready, 1 ms ramp
   * - ss_cold_bcs
     - 0.016 / 0.0029 / 0.0000 %
     - 1.25 nA
     - 2.932 V
   * - ss_cold_bcs_3v3
     - 0.036 / 0.0029 / 0.0000 %
     - 0.77 nA
     - 2.934 V
   * - ff_cold
     - 0.011 / 0.0038 / 0.0000 %
     - 0.66 nA
     - 2.898 V
   * - ss_hot_bcs
     - 0.71 / 0.0043 / 0.0001 %
     - 13.4 nA
     - 2.953 V

The trim gates' share at the same corners (``signoff sim`` of the trim bench
of b20d273) was at most 0.373% at VDDA 3.0 V and 0.254% at 3.6 V, both at ss_hot_bcs. At
2.75 V the share there is 0.494% and at 2.70 V 0.532%, which sets the lower
limit of the supply-good row.

The held-code tempco sweep at ss_cold_bcs (``signoff sim`` of b20d273) ran
26 of its 27 power-ups; the one at 75 C stopped with "timestep too small" at
4.5 us, and the bench voided the run. With the 5 ns largest step, the 11
temperatures of the box sweep and the 60 kohm Miller zero resistor of commit
d0083b7 the sweep ran through: 81.4 ppm/K at code 42 (``signoff sim
signoff/pyrcal_crossings.toml tempco`` on the working tree before that
commit, schematic), against the 120 ppm/K limit. The row ``tempco_crossed``
left ``signoff/pending``.

Shortest bench of each block
----------------------------

``make crossings`` runs the startup bench on its 10 us ramp, bgloop, viloop,
trim, dcsweep and the comparator bench at ten corners, with the drawn bandgap
core and sense resistor extracted. The corners are ss_cold (3.0 V) and
ss_cold_3v6 (3.6 V) for slow and cold, ff_hot_3v0 and ff_cold_3v0 for fast at
low supply, and ss with res and cap bcs and hbt wcs (ss_bcs, 3.0 V) and ff
with res and cap wcs and hbt bcs (ff_wcs, 3.6 V) at -40, 27 and 85 C for
passives against transistors. ``make crossings`` started on commit 7cf7994.
The extraction that leaves out the dummy npn (commit fb31358) was built while
it ran, so its startup runs used the netlist with the dummies and the later
benches the one without, and the two stopped start-ups were run again on
fb31358. The sense resistor was then still simulated from signoff's own
extraction, before our extraction left out capacitors under 0.1 fF (commit
f8b2e07), and this run was not repeated after that change. It printed:

.. list-table::
   :header-rows: 1

   * - corner
     - startup, VREF error / injection
     - bgloop margin
     - viloop margin
     - trim gates
     - line / compliance
   * - ss_cold
     - 0.005% / 0.40 nA
     - 50.2 deg
     - 66.7 deg
     - 0.200%
     - 0.102 %/V / 0.0035%
   * - ss_cold_3v6
     - 0.004% / 0.20 nA
     - 46.6 deg
     - 66.6 deg
     - 0.136%
     - 0.102 %/V / 0.0167%
   * - ff_hot_3v0
     - 0.003% / 0.37 nA
     - stopped (operating point)
     - 61.0 deg
     - 0.297%
     - 0.129 %/V / 0.0023%
   * - ff_cold_3v0
     - 0.003% / 0.26 nA
     - 49.6 deg
     - 60.8 deg
     - 0.185%
     - 0.083 %/V / 0.0029%
   * - ss_bcs_cold
     - 0.002% / 0.29 nA (second run)
     - stopped (operating point)
     - 61.5 deg
     - 0.234%
     - 0.121 %/V / 0.0031%
   * - ss_bcs_room
     - 0.003% / 0.35 nA (second run)
     - 55.7 deg
     - 61.7 deg
     - 0.303%
     - 0.154 %/V / 0.0024%
   * - ss_bcs_hot
     - 0.005% / 0.53 nA
     - 59.3 deg
     - 61.8 deg
     - 0.373%
     - 0.183 %/V / 0.0023%
   * - ff_wcs_cold
     - 0.001% / 0.20 nA
     - 49.3 deg
     - 66.0 deg
     - 0.115%
     - stopped ("timestep too small")
   * - ff_wcs_room
     - 0.001% / 0.24 nA
     - 59.1 deg
     - 66.0 deg
     - 0.149%
     - 0.097 %/V / 0.0112%
   * - ff_wcs_hot
     - 0.002% / 0.31 nA
     - 63.3 deg
     - 65.8 deg
     - 0.182%
     - 0.123 %/V / 0.0084%

The comparator bench ran at each of the ten corners at VDDA 3.0, 3.3 and
3.6 V: no wrong decision, no level-up failure, the slowest decision 3.1 ns
(ss_bcs_hot, 3.0 V) and at most 0.92 nA with the comparator off (ff_wcs_hot,
3.6 V).

Misses and stops
~~~~~~~~~~~~~~~~

- The 10 us start-up at ss_bcs_cold and ss_bcs_room stopped with "timestep
  too small" at an npn of the extracted core while our extraction still kept
  the 48 dummy npn of the array's ring. With the dummies left out (see
  doc/failures.rst) the same runs read the figures in the table.
- The bandgap loop's operating point was not found at ff_hot_3v0 and
  ss_bcs_cold (ngspice's transient fallback stopped). These margins are
  missing, and a second run of both is recorded below.
- dcsweep at ff_wcs_cold stopped with "timestep too small" at an npn of the
  extracted core 3.6 us into its power-up, in both runs, so its line and
  compliance figures are missing there.
- The bandgap loop margins at the cold crossings (46.6 to 50.2 deg) are close
  to the 45 deg limit. A 60 kohm Miller zero resistor in place of 30 kohm
  raised them to 78 to 83 deg in single ngspice runs of the same decks.
- Every bgloop margin of this table came from the deck that commit d0083b7
  replaced. Its operating point could come from ngspice's transient
  fallback, which doc/failures.rst shows to give AC results that the circuit
  does not have, so these margins are not to be trusted. The margins of the
  new bench (a Newton operating point seeded by a power-up) are recorded
  below where they were run.

Bandgap loop with the new bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim records/pyrcal_records.toml bgloop`` at the ten corners of
``make crossings``, on commit de49ddb with the 60 kohm Miller zero resistor
and the extracted core (bench/bgloop.tcl: the operating point by Newton from
the nodesets of a power-up):

.. list-table::
   :header-rows: 1

   * - corner
     - margin
     - unity gain
   * - ss_cold
     - 81.4 deg
     - 1.07 MHz
   * - ss_cold_3v6
     - 79.5 deg
     - 1.24 MHz
   * - ff_hot_3v0
     - not measured (no operating point)
     -
   * - ff_cold_3v0
     - 84.2 deg
     - 0.92 MHz
   * - ss_bcs_cold
     - 80.4 deg
     - 0.84 MHz
   * - ss_bcs_room
     - 85.2 deg
     - 0.73 MHz
   * - ss_bcs_hot
     - 85.7 deg
     - 0.61 MHz
   * - ff_wcs_cold
     - 76.2 deg
     - 1.49 MHz
   * - ff_wcs_room
     - 89.1 deg
     - 1.25 MHz
   * - ff_wcs_hot
     - not measured (no operating point)
     -

At both fast and hot corners, as at the locked ff_hot, Newton and gmin
stepping find no DC operating point from the power-up's nodesets, so the
margin there is missing (``signoff/pending``).

Long calibration cases
----------------------

``make records`` runs the cal bench with VDDA held at 2.05 V until 40 us and
raised to the corner's supply by 50 us, on a 100 us ramp at ff_hot with RST_N
released at 2 us, with REXT at -3 and +3%, with a 5 pF pad, at sf and fs, with
VDDD 5 us after VDDA and 5 us before it, and with dips of 300 and 800 mV
through bit 3's strobe, and then 40 mismatch samples at tt. Each is one
``signoff sim`` of ``records/pyrcal_records.toml`` with the extracted blocks.

Only the first case has a result from the present design (commit f8b2e07):
with VDDA held at 2.05 V the search waited for the supply. The first strobe
came at 57.2 us, after VDDA had passed the supply-good trip near 46.8 us and
the ready timer had run, and the search ended at code 33 (100001) with DONE
high and IOUT 10.046 uA, the same code and current as the cal bench at tt in
the CI run of the same commit. Before the supply-good check the same case
ended one step high.

The other cases were not finished in this round. A first attempt ran the
eleven cases at once beside ``make crossings`` on signoff's extraction of the
sense resistor, and nine of them hit the cal bench's 30 minute limit; a second
attempt of the 100 us ramp and of the 40 mismatch samples was stopped to leave
the machine to a CI run. They stay to be run with ``make records``. The
previous design passed the pad, REXT, sf, fs, supply-order and dip cases.
