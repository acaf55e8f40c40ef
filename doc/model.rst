Real-number model
=================

model/pyrcal_model.sv is the reference written as its equations in
SystemVerilog, around the real calibration logic rtl/pyrcal_cal.sv. It runs
in Icarus and in Verilator, and we use it for the cases that are too long for
CI on transistors. Its figures are not typed in. bench/model.tcl takes them
from transistor runs at the same corner and writes them to
``pyrcal_params.svh``, which the model includes as its parameter list.

Equations
---------

The analog state advances in 5 ns steps. VDDA is split into a slow part
V\ :sub:`slow` (a 1 us first-order filter) and the rest, the ripple
V\ :sub:`rip`. With T the temperature and T\ :sub:`0` and VDD the corner's:

- VREF = VREF\ :sub:`0` (1 + a\ :sub:`1` (T - T\ :sub:`0`) + a\ :sub:`2`
  (T - T\ :sub:`0`)\ :sup:`2`) + k\ :sub:`line` (V\ :sub:`slow` - VDD) +
  k\ :sub:`rip` V\ :sub:`rip`, once VDDA is above the core's start, and 0
  below it. VCMP is VREF scaled by the measured tap ratio.
- RS(code) = (R\ :sub:`0` + sum of the sections whose bit is set) (1 +
  b\ :sub:`1` (T - T\ :sub:`0`) + b\ :sub:`2` (T - T\ :sub:`0`)\ :sup:`2`).
  Each section is read from its own code (1, 2, 4 to 32), so its gate's
  on-resistance is in it.
- I\ :sub:`sense` = (VREF + V\ :sub:`os`) / RS, with V\ :sub:`os` the offset of
  the V-to-I amplifier.
- IOUT = k\ :sub:`out` I\ :sub:`sense` g (1 + g\ :sub:`out` (V\ :sub:`out` -
  1.5 V)) and I\ :sub:`rep` = k\ :sub:`rep` I\ :sub:`sense` g while the
  replica is on, where g = 1 + m\ :sub:`line` (V\ :sub:`slow` - VDD) +
  m\ :sub:`rip` V\ :sub:`rip` is the legs' own supply dependence.
- The replica node settles into REXT with the time constant REXT (C\ :sub:`pad`
  + C\ :sub:`node`).
- The comparator's latch decides V(REXT) > VCMP + V\ :sub:`cmp` a delay after
  the strobe rises, and resets while the strobe is low. A set-reset stage
  holds the last decision, which is what the logic reads.
- ready follows the supply-good trip (rising and falling thresholds) and the
  core, after the start-up's timer.

The ripple terms take the 1 MHz amplitudes as in phase with VDDA, so the
ripple cases below are estimates.

Figures from the transistors
----------------------------

bench/model.tcl runs, at one corner:

1. the calibration on transistors. Its deck is the cal bench's circuit and
   measurement (bench/cal_supply.inc and bench/cal_common.inc, the logic in
   d_cosim), and its final code and IOUT at 1.5 V are the bench's code_tr
   and i_tr_ua;
2. a held-code run at code_tr. VDDA starts the core at 2.75 V and crosses
   the supply-good trip at 0.02 V/us both ways, because the trip comparator
   lags by about 1 us near its threshold (it read 3.04 V at 0.1 V/us at tt).
   The run gives VREF, VCMP, V\ :sub:`os`, both leg ratios, the replica
   node's decay after the replica is switched off, the output conductance
   (1.5 to 2.0 V), the line figures (a 0.3 V step), the ripple figures (50 mV
   at 1 MHz for four periods) and the trips and the timer;
3. the bandgap loop alone at -40, 27 and 85 C, for a\ :sub:`1` and
   a\ :sub:`2`;
4. the sense resistor at every code and at code 32 over temperature;
5. the comparator alone, a DC sweep for its preamplifier's balance and one
   strobe for its delay.

No figure of the model is taken from the calibration's current. The
calibration only chooses the code at which the held-code run is made, and
the figures of that run hardly depend on the code. The model then
calibrates itself after a 10 us ramp, as the cal bench does. The bench
prints ``err_pct = 100 |i_model_ua - i_tr_ua| / i_tr_ua``, which
model_agreement holds within 1%. The project row model_current holds
the model's own current within 9.6 to 10.4 uA. Since the model takes every
figure from the circuit, a slip such as a replica device of the wrong length
moves both currents together, and model_agreement cannot see it. The
project row replica_ratio reads that slip directly (below).

The core's start is read where the start-up's detector rises on the
bench's 5 us ramp to 2.75 V, which is the plateau itself at every corner.
That figure only matters below the supply-good trip, where ready is low.

Agreement
---------

The model bench was run with ``signoff sim signoff/pyrcal.toml model
--corner C --samples 0``, with the bandgap core and the sense resistor
extracted and the other blocks from their schematics. The first table is
from the working tree of commit cceafd6, before the search settled at its
strobes, the second from commit 5a98806, after it (doc/settling.rst).

.. list-table:: Before the settling change (commit cceafd6)
   :header-rows: 1

   * - corner
     - code_tr
     - i_tr_ua
     - code_model
     - i_model_ua
     - err_pct
   * - tt
     - 33
     - 10.0460
     - 33
     - 10.0463
     - 0.0030
   * - ss_cold
     - 25
     - 10.1399
     - 26
     - 10.0326
     - 1.0584
   * - ff_hot
     - 42
     - 9.9681
     - 42
     - 9.9682
     - 0.0010

.. list-table:: After the settling change (commit 5a98806)
   :header-rows: 1

   * - corner
     - code_tr
     - i_tr_ua
     - code_model
     - i_model_ua
     - err_pct
   * - tt
     - 33
     - 10.045
     - 33
     - 10.045
     - 0.001
   * - ss_cold
     - 26
     - 10.030
     - 26
     - 10.030
     - 0.001
   * - ff_hot
     - 42
     - 9.9687
     - 42
     - 9.9686
     - 0.001

Before the change the model missed model_agreement at ss_cold by one trim
step. The transistors dropped bit 1 at code 26, where the model kept it. By
the model's figures the settled replica voltage at code 26 lies 5.35 mV
above VCMP, but on transistors the search decided before the V-to-I loop
had settled. A hand run of the model bench's calibration deck at ss_cold
with more nodes saved read V(REXT) 5.25 mV below VCMP at that strobe, with
V(SENSE) at 1.2011 V against the 1.2055 V of the held-code run. The model
lets the sense current follow a code at once and only the replica node
settle, so it decides on the settled voltage. Once the replica current
settled within 0.05 % at every strobe, the transistors end on the model's
code at all three corners.

The bench takes 333 s of one core at tt (``/usr/bin/time``, about 222 s of
it the calibration, 61 s the held-code run, 23 s each the bandgap runs and
the sense resistor), and 339 s at ss_cold and 334 s at ff_hot. With the
held-code trim search in place of the calibration it took 409 s at tt
(commit 0d6a30d). The held-code run and the bandgap runs use a 10 ns largest
step. Against 5 ns at tt they read the bandgap figures unchanged and the
held-code figures within 2e-4 (the replica node's decay moved most).

Output-to-replica ratio
-----------------------

The calibration sets the replica current, and IOUT follows it by the ratio of
the output and replica legs. The model holds that ratio as OUT_RATIO over
REPLICA_RATIO of the held-code run, which the model bench prints as
out_replica. bench/ratio.sp reads it on its own: a 20 us power-up at the
reset code with the replica on and IOUT at 1.5 V, read at its last point by
bench/measure_ratio.inc. A Newton operating point from the power-up's
nodesets would be cheaper, but at ff_hot it does not converge, as in the
bgloop bench. The project row replica_ratio holds the ratio within 0.995 to
1.005.

.. list-table::
   :header-rows: 1

   * - corner
     - ratio.out_replica
     - model.out_replica
     - ratio.out_replica with replica_mirror_length
   * - tt
     - 0.99996
     - 1.000005
     - 0.8975
   * - ss_cold
     - 0.999996
     - 0.999999
     - 0.8971
   * - ff_hot
     - 0.999999
     - 0.999987
     - 0.8978

These are ``signoff sim`` runs of the working tree of commit cceafd6, the
fault's with tests/faults/replica_length.patch applied to the working tree.
A ratio run takes 25 to 31 s of one core. With the fault the model bench at
tt read REPLICA_RATIO 1.114 against 1.000, the transistors ended at code 44
and 9.060 uA and the model at code 45 and 8.982 uA. model_agreement held
(0.85%) and model_current failed there, while replica_ratio, the row the
fault names, fails at every corner.

Records
-------

``make model-records`` runs the model bench at the three corners with
``records/pyrcal_records.toml`` and the model's long cases for each
(model/records.tcl), and then ten mismatch samples of the model bench at tt
for 1000 draws of the figures (model/mismatch.tcl). The tables below come
from its run on commit dce91ae (working tree with docs only changed), with
the bandgap core and the sense resistor extracted. DONE is counted from the
end of the supply ramp (10 us, or 1 ms), so a negative time means DONE came
before the ramp ended.

.. list-table::
   :header-rows: 1

   * - case
     - tt code
     - tt IOUT
     - ss_cold code
     - ss_cold IOUT
     - ff_hot code
     - ff_hot IOUT
   * - 10 us ramp
     - 33
     - 10.046 uA
     - 26
     - 10.032 uA
     - 42
     - 9.968 uA
   * - 1 ms ramp
     - 33
     - 10.048 uA
     - 26
     - 10.032 uA
     - 42
     - 9.973 uA
   * - REXT -0.1%
     - 33
     - 10.046 uA
     - 26
     - 10.032 uA
     - 42
     - 9.968 uA
   * - REXT +0.1%
     - 34
     - 9.948 uA
     - 26
     - 10.032 uA
     - 42
     - 9.968 uA
   * - REXT -3%
     - 30
     - 10.354 uA
     - 23
     - 10.363 uA
     - 39
     - 10.247 uA
   * - REXT +3%
     - 37
     - 9.665 uA
     - 29
     - 9.724 uA
     - 46
     - 9.619 uA
   * - pad 0.5 pF
     - 33
     - 10.046 uA
     - 26
     - 10.032 uA
     - 42
     - 9.968 uA
   * - pad 5 pF
     - 33
     - 10.046 uA
     - 26
     - 10.032 uA
     - 42
     - 9.968 uA
   * - pad 10 pF
     - 33
     - 10.046 uA
     - 26
     - 10.032 uA
     - 43
     - 9.878 uA
   * - pad 20 pF
     - 31
     - 10.250 uA
     - 28
     - 9.824 uA
     - 43
     - 9.878 uA
   * - pad 50 pF
     - 7
     - 13.520 uA
     - 3
     - 13.271 uA
     - 15
     - 13.201 uA
   * - 50 mV ripple at 1 MHz
     - 34
     - 9.948 uA
     - 26
     - 10.032 uA
     - 42
     - 9.968 uA
   * - 50 mV ripple at 3 MHz
     - 34
     - 9.948 uA
     - 26
     - 10.032 uA
     - 43
     - 9.878 uA
   * - 50 mV ripple at 100 kHz
     - 33
     - 10.078 uA
     - 26
     - 10.030 uA
     - 42
     - 9.986 uA

On the 1 ms ramp ready rises at the supply-good trip, about 2.95 V, and the
search ends before the ramp does at tt and ff_hot (DONE 86 and 165 us before
its end) and 6.7 us after it at ss_cold, where the supply stops at 3.0 V. The
whole tolerance of REXT (0.1%) moves the code at tt alone, by one step to
9.948 uA, because there the replica voltage at code 34 lies 0.4 mV below
VCMP. The pad can grow to 10 pF at tt and ss_cold before a decision moves,
and to 5 pF at ff_hot. At 20 pF the replica node has not settled by the
strobe, and at 50 pF the search ends far off. Ripple of 50 mV during the
search moves the code by at most one step, and the current stays within
9.878 to 10.078 uA (the ripple figures are taken as in phase, so these are
estimates). With ripple the current is averaged over the microsecond after
DONE.

Mismatch draws
--------------

The ten mismatch samples of the model bench at tt (seeds 1 to 10 of
``signoff sim``) gave the figures' spread. Sample 6 stopped in its trim
search with "timestep too small" at a bandgap npn 3.4 us into a power-up,
at VDDA of about 0.8 V (the stop of row 17 of doc/design_review.rst), so
``make model-records`` ended with an error there. model/mismatch.tcl was
then run by hand on the nine samples that finished, with the command that the
target now runs after such a stop. Their transistors' codes were 32 (four) and 33 (five), and
their held-code currents 9.879 to 10.174 uA.

The 1000 draws (seed ``draw_seed`` of model/mismatch.tcl) calibrated to a
mean of 10.006 uA with a sigma of 0.075 uA, from 9.729 to 10.330 uA, and no
draw left the 9.6 to 10.4 uA window. They ended at codes 31 (12), 32 (480),
33 (500) and 34 (8). The 40 cal samples on transistors (``make records`` on
commit 7d9275b, doc/crossings.rst) had a sigma of 0.096 uA. Nine samples fix
a sigma to about 25%, and the draws leave out the comparator's dynamic
offset, so this record says that the spread is of that order, not more.
