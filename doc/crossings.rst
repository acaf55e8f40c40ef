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

In the clean-clone CI run of commit 7d9275b (schematics, 45 kohm Miller zero
resistor) the start-ups read:

.. list-table::
   :header-rows: 1

   * - corner
     - VREF error at the deadline, 1 / 10 / 1000 us ramp
     - injection left, worst
     - VDDA at ready, 1 ms ramp
   * - ss_cold_bcs
     - 0.040 / 0.0026 / 0.0000 %
     - 1.27 nA
     - 2.932 V
   * - ss_cold_bcs_3v3
     - 0.014 / 0.0020 / 0.0000 %
     - 0.66 nA
     - 2.934 V
   * - ff_cold
     - 0.020 / 0.0030 / 0.0000 %
     - 0.64 nA
     - 2.898 V
   * - ss_hot_bcs
     - 0.78 / 0.0044 / 0.0001 %
     - 12.6 nA
     - 2.953 V

With the 60 kohm resistor of commits d0083b7 to de49ddb the 1 us start-up at
ss_cold_bcs_3v3 read 3.37 % and missed (doc/failures.rst); the earlier 30
kohm resistor read 0.036 % there but left the loop below 45 deg at ss_cold.

The trim gates' share at the same corners (the same CI run, and
``signoff sim`` of the trim bench of b20d273 before it) was at most 0.373% at
VDDA 3.0 V and 0.254% at 3.6 V, both at ss_hot_bcs. At
2.75 V the share there is 0.494% and at 2.70 V 0.532%, which sets the lower
limit of the supply-good row.

The held-code tempco sweep at ss_cold_bcs (``signoff sim`` of b20d273) ran
26 of its 27 power-ups; the one at 75 C stopped with "timestep too small" at
4.5 us, and the bench voided the run. With the 5 ns largest step, the 11
temperatures of the box sweep and the 60 kohm Miller zero resistor of commit
d0083b7 the sweep ran through: 81.4 ppm/K at code 42 (``signoff sim
signoff/pyrcal_crossings.toml tempco`` on the working tree before that
commit, schematic), against the 120 ppm/K limit. The row ``tempco_crossed``
left ``signoff/pending``. With the 45 kohm resistor the CI run of commit
7d9275b read the same 81.4 ppm/K.

Shortest bench of each block
----------------------------

``make crossings`` runs the startup bench on its 10 us ramp, bgloop, viloop,
trim, dcsweep and the comparator bench at ten corners, with the drawn bandgap
core and sense resistor extracted. The corners are ss_cold (3.0 V) and
ss_cold_3v6 (3.6 V) for slow and cold, ff_hot_3v0 and ff_cold_3v0 for fast at
low supply, and ss with res and cap bcs and hbt wcs (ss_bcs, 3.0 V) and ff
with res and cap wcs and hbt bcs (ff_wcs, 3.6 V) at -40, 27 and 85 C for
passives against transistors. ``make crossings SIM_JOBS=3`` on commit
7d9275b (45 kohm Miller zero resistor, step-function host clock; the working
tree differed only in doc/failures.rst) printed:

.. list-table::
   :header-rows: 1

   * - corner
     - startup, VREF error / injection
     - bgloop margin
     - viloop margin
     - trim gates
     - line / compliance
   * - ss_cold
     - 0.0032% / 0.40 nA
     - 66.4 deg
     - 65.0 deg
     - 0.200%
     - 0.125 %/V / 0.0034%
   * - ss_cold_3v6
     - 0.019% / 0.35 nA
     - 68.3 deg
     - 65.0 deg
     - 0.136%
     - 0.125 %/V / 0.0167%
   * - ff_hot_3v0
     - 0.0030% / 0.37 nA
     - not measured (no operating point)
     - 59.2 deg
     - 0.297%
     - 0.129 %/V / 0.0023%
   * - ff_cold_3v0
     - 0.0031% / 0.26 nA
     - 66.6 deg
     - 59.0 deg
     - 0.185%
     - 0.082 %/V / 0.0029%
   * - ss_bcs_cold
     - 0.0024% / 0.31 nA
     - 62.8 deg
     - 59.7 deg
     - 0.234%
     - 0.121 %/V / 0.0031%
   * - ss_bcs_room
     - 0.0019% / 0.35 nA
     - 69.2 deg
     - 59.9 deg
     - 0.303%
     - 0.153 %/V / 0.0024%
   * - ss_bcs_hot
     - 0.0044% / 0.53 nA
     - 71.4 deg
     - 60.0 deg
     - 0.373%
     - 0.183 %/V / 0.0023%
   * - ff_wcs_cold
     - 0.0008% / 0.20 nA
     - 72.0 deg
     - 64.3 deg
     - 0.115%
     - 0.103 %/V / 0.0167%
   * - ff_wcs_room
     - 0.0011% / 0.24 nA
     - 79.5 deg
     - 64.3 deg
     - 0.149%
     - 0.089 %/V / 0.0112%
   * - ff_wcs_hot
     - 0.0016% / 0.31 nA
     - not measured (no operating point)
     - 64.1 deg
     - 0.182%
     - 0.123 %/V / 0.0084%

The comparator bench ran at each of the ten corners at VDDA 3.0, 3.3 and
3.6 V: no wrong decision, no level-up failure, the slowest decision 3.1 ns
(ss_bcs_hot, 3.0 V) and at most 0.92 nA with the comparator off (ff_wcs_hot,
3.6 V).

Misses and stops
~~~~~~~~~~~~~~~~

- bgloop at ff_hot_3v0 and ff_wcs_hot: no DC operating point converged, as
  at the locked ff_hot, and the bench refused ngspice's transient fallback.
  Both are measured since the loop bench starts its npns off where Newton
  iteration fails from the default start (next section).
- The run ends with make's error for those two and for the project row
  ``supply_good``, which ``records/pyrcal_records.toml`` takes from
  signoff/pyrcal.toml for the 1 ms ramp. Here the start-up ran on the 10 us
  ramp, where ready rises after the ramp, so the row read the full VDDA
  (2.999 to 3.599 V, four corners at 3.6 V above its 3.0 V bound). It does
  not judge this run; ready on the 1 ms ramp is the row
  ``supply_good_crossed`` in CI (2.898 to 2.953 V).
- No run stopped with "timestep too small". dcsweep at ff_wcs_cold, which
  stopped in both runs before commit d0083b7, ran through.

Earlier runs of this target, on commits 7cf7994 and fb31358 with the first
bgloop deck and the 30 kohm resistor, read margins of 46.6 to 63.3 deg. That
deck could take its operating point from ngspice's transient fallback, so
those margins are not to be trusted (doc/failures.rst); the 60 kohm resistor
of commit de49ddb read 76.2 to 89.1 deg with the present deck, and slowed the
cold start-up (above).

After the settling change
~~~~~~~~~~~~~~~~~~~~~~~~~

The V-to-I amplifier (6 uA tails, a zero on the sense node's pole) and the
trim gates' drive (bypass and discharge switches, 90 kohm PMOS filter) changed
so that the search decides on a settled current (doc/settling.rst). The
shortest benches of those blocks and of the loop bench ran again at the ten
corners, each with ``signoff sim records/pyrcal_records.toml BENCH --corner``
and the ten corners above. viloop and the startup bench on its 10 us ramp ran
on commit 00dba98, bgloop at the two fast and hot corners on commit 1e4efea
(its circuit holds neither changed block), and trim, dcsweep and the
comparator bench on commit 4d09de3.

.. list-table::
   :header-rows: 1

   * - corner
     - startup, VREF error / injection
     - bgloop margin
     - viloop margin
     - trim gates
     - line / compliance
   * - ss_cold
     - 0.0032% / 0.42 nA
     - 66.4 deg (before)
     - 59.6 deg
     - 0.200%
     - 0.116 %/V / 0.0041%
   * - ss_cold_3v6
     - 0.022% / 0.26 nA
     - 68.3 deg (before)
     - 59.6 deg
     - 0.136%
     - 0.116 %/V / 0.0168%
   * - ff_hot_3v0
     - 0.0030% / 0.37 nA
     - 74.6 deg
     - 57.6 deg
     - 0.297%
     - 0.133 %/V / 0.0022%
   * - ff_cold_3v0
     - 0.0031% / 0.26 nA
     - 66.6 deg (before)
     - 55.4 deg
     - 0.185%
     - 0.076 %/V / 0.0028%
   * - ss_bcs_cold
     - 0.0024% / 0.29 nA
     - 62.8 deg (before)
     - 56.0 deg
     - 0.234%
     - 0.117 %/V / 0.0030%
   * - ss_bcs_room
     - 0.0019% / 0.37 nA
     - 69.2 deg (before)
     - 57.2 deg
     - 0.303%
     - 0.152 %/V / 0.0024%
   * - ss_bcs_hot
     - 0.0044% / 0.53 nA
     - 71.4 deg (before)
     - 58.4 deg
     - 0.373%
     - 0.187 %/V / 0.0023%
   * - ff_wcs_cold
     - 0.0008% / 0.20 nA
     - 72.0 deg (before)
     - 59.3 deg
     - 0.115%
     - 0.069 %/V / 0.0167%
   * - ff_wcs_room
     - 0.0011% / 0.24 nA
     - 79.5 deg (before)
     - 60.5 deg
     - 0.149%
     - 0.075 %/V / 0.0112%
   * - ff_wcs_hot
     - 0.0016% / 0.31 nA
     - 82.1 deg
     - 61.5 deg
     - 0.182%
     - 0.108 %/V / 0.0084%

"Before" marks the bgloop margins of the table above, which the change
does not touch. The V-to-I margin fell from 59.0 to 65.0 deg to 55.4 to
61.5 deg, all above the 45 deg limit. The comparator bench at VDDA 3.0, 3.3
and 3.6 V at each corner made no wrong decision and no level-up failure, its
slowest decision took 3.1 ns (ss_bcs_hot, 3.0 V) and it drew at most
0.92 nA when off (ff_wcs_hot, 3.6 V), as before. No run stopped.

With the level-downs made stateless (``signoff sim`` of
``records/pyrcal_records.toml comparator`` at the same ten corners, VDDA 3.0,
3.3 and 3.6 V, on the working tree of commit d66aec5), the comparator bench
made no wrong decision and no level-up failure, its slowest decision took
4.76 ns (ss_bcs_hot, 3.0 V), and it drew at most 0.92 nA when off
(ff_wcs_hot, 3.6 V).

Long calibration cases
----------------------

``make records`` runs the cal bench with VDDA held at 2.05 V until 40 us and
raised to the corner's supply by 50 us, on a 100 us ramp at ff_hot with RST_N
released at 2 us, with REXT at -3 and +3%, with a 5 pF pad, at sf and fs, with
VDDD 5 us after VDDA and 5 us before it, and with dips of 300 and 800 mV
through bit 3's strobe, and then 40 mismatch samples at tt. Each is one
``signoff sim`` of ``records/pyrcal_records.toml`` with the extracted blocks.

``make records SIM_JOBS=8`` on commit 7d9275b (the working tree differed in
docs alone; extracted core and sense resistor) printed, with DONE counted
from the bench's ramp_end (10 us, 100 us for the slow ramp, 15 us when VDDA
starts 5 us late):

.. list-table::
   :header-rows: 1

   * - case
     - code
     - IOUT
     - DONE
     - note
   * - VDDA held at 2.05 V to 40 us, then raised (tt)
     - 33
     - 10.046 uA
     - 59.8 us
     - VDDA reached 3.3 V at 50 us; the first strobe came at 57.6 us and
       DONE at 69.8 us, so the search waited for the supply
   * - 100 us ramp, RST_N at 2 us (ff_hot)
     - 42
     - 9.968 uA
     - 2.6 us
     - the first strobe at 90.4 us, VDDA about 3.25 V, so the search ran
       inside the supply range; the same code and current as the cal bench
       at ff_hot
   * - REXT -3 % (tt)
     - 30
     - 10.349 uA
     - 21.0 us
     - IOUT +3.02 %, as a reference set by REXT should
   * - REXT +3 % (tt)
     - 36
     - 9.755 uA
     - 21.0 us
     - IOUT -2.90 %
   * - 5 pF pad (tt)
     - 33
     - 10.047 uA
     - 21.0 us
     -
   * - sf
     - 33
     - 10.046 uA
     - 21.1 us
     -
   * - fs
     - 33
     - 10.047 uA
     - 20.8 us
     -
   * - VDDD 5 us after VDDA (tt)
     - 33
     - 10.046 uA
     - 24.3 us
     - RST_N released 0.2 us after VDDD, at 16.2 us
   * - VDDA 5 us after VDDD (tt)
     - 33
     - 10.046 uA
     - 21.0 us
     -
   * - 300 mV dip through bit 3's strobe (tt)
     - 33
     - 10.046 uA
     - 21.0 us
     - DONE at the same time as without the dip, so the search did not
       start again
   * - 800 mV dip through bit 3's strobe (tt)
     - 33
     - 10.046 uA
     - 32.4 us
     - the source dipped to 2.5 V, under the supply-good trip; DONE came
       11.4 us later than without the dip, the time of a search started
       again (ready itself was not saved); the settling row does not apply
       to this case

The 800 mV dip first ran to the cal bench's 36 us end, before the search
that started again had finished, and measured nothing; the case now runs to
60 us (Makefile), and the table gives that run, made by hand with the same
``signoff sim`` command and settings on the same commit.

40 mismatch samples at tt (the same run): after calibration IOUT was 9.808
to 10.209 uA, mean 10.031 uA and sigma 0.096 uA (0.96 %); before calibration,
at the reset code, 9.715 to 10.235 uA, mean 10.031 uA and sigma 0.112 uA. 31
samples ended at code 32, five at 31 and four at 33. At tt the calibration
narrows the spread little: the trim step is about 1 %, the size of the spread
itself, and what is left comes from the step and from parts that the search
does not see (VCMP, which the comparator takes as its reference, the
comparator's offset and the ratio of the output to the replica leg). This
record does not separate those shares.

Tempco over mismatch samples
----------------------------

The tempco rows in CI see the three corners without mismatch. ``make
tempco-mismatch`` runs the same held-code tempco bench at tt with 10 mismatch
samples, outside CI. Each sample searches its own code, then sweeps the 11
temperatures, and the target prints the drift of every sample
(``bench/run_figures.tcl``). As in CI, the bandgap core and the sense
resistor are extracted and every other block is schematic.

``make tempco-mismatch SIM_JOBS=2`` on commit d34b321 printed, against the
120 ppm/K of the tempco row and the 50 ppm/K of tempco_stretch:

.. list-table::
   :header-rows: 1

   * - sample
     - code
     - mean IOUT
     - drift
   * - nominal
     - 33
     - 10.038 uA
     - 23.7 ppm/K
   * - 1
     - 33
     - 9.972 uA
     - 25.5 ppm/K
   * - 2
     - 33
     - 10.061 uA
     - 33.4 ppm/K
   * - 3
     - 33
     - 9.872 uA
     - 33.0 ppm/K
   * - 4
     - 33
     - 10.012 uA
     - 18.9 ppm/K
   * - 5
     - 33
     - 9.899 uA
     - 30.3 ppm/K
   * - 6
     - not counted
     - not counted
     - voided (trim search stopped)
   * - 7
     - 32
     - 9.944 uA
     - 20.5 ppm/K
   * - 8
     - not counted
     - not counted
     - voided (sweep stopped at -2.5 C)
   * - 9
     - 32
     - 10.162 uA
     - 70.6 ppm/K
   * - 10
     - 32
     - 10.059 uA
     - 15.8 ppm/K

Over the eight samples that ran through, the drift was 15.8 to 70.6 ppm/K,
with a mean of 31.0 ppm/K and a sigma of 17.3 ppm/K (n - 1). Every one meets
the 120 ppm/K limit. Sample 9 misses the 50 ppm/K stretch goal. Its current
rises over the whole range, from 10.106 uA at -40 C to 10.196 uA at 85 C, so
its bow peaks above 85 C, where the nominal run peaks near 35 C. The
seven-sample schematic run of the design review read 17 to 60 ppm/K with a
sigma of 14 ppm/K, so the spread is much the same with the extracted blocks,
and this run has one sample further out.

Misses and stops
~~~~~~~~~~~~~~~~

- Sample 6: the trial power-up of bit 3 in the trim search stopped with
  "timestep too small" at an npn of the bandgap core, 3.38 us into the run
  (VDDA about 0.79 V). The bench printed its error and signoff voided the run.
  Its sweep then ran through at code 32 and read 41.7 ppm/K, which is not
  counted, because that code was decided on the last point of a stopped run.
- Sample 8: the power-up at -2.5 C stopped with "timestep too small" at node
  vdda, 3.22 us into the run (VDDA about 0.73 V). The run was voided, and its
  printed 8807 ppm/K comes from the empty point.
- Both stops came early in the supply ramp, as did the earlier stops of
  doc/failures.rst (VDDA 0.43 to 0.85 V there), and both with the 5 ns
  largest step in place.
- signoff ended the run with an error for the two voided samples, and the
  target of commit d34b321 stopped there without printing the drifts. The
  table comes from ``tclsh bench/run_figures.tcl samples
  build/records/tempco_mismatch tempco tt tc_ppm 10`` on the same run folder.
  The target now calls it in any case, lists a voided sample as such, and
  still fails.
