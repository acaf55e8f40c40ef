PYRCAL datasheet
================

PYRCAL is a 10 uA current reference for IHP SG13G2 that trims itself once at
power-up against an external 120 kohm 0.1% resistor. After calibration the
output holds within 4% of 10 uA over 3.0 to 3.6 V of VDDA, -40 to 85 C and
0.5 V to VDDA - 0.8 V at the output pin. The reference is a Brokaw bandgap,
whose voltage is forced across an on-chip sense resistor that has no
first-order drift, and copied by cascoded PMOS legs to the output and to a
replica leg. A 6-bit successive-approximation search on the host's clock
trims the sense resistor until the replica's drop across REXT meets a tap
half a step below VREF.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 10 66

   * - pin
     - domain
     - direction
     - function
   * - VDDA
     - analog
     - supply
     - 3.0 to 3.6 V. Everything but the calibration logic runs on it.
   * - VDDD
     - host core
     - supply
     - 1.08 to 1.32 V, the host's core supply, for the calibration logic
       (sg13g2_stdcell).
   * - VSS
     - both
     - ground
     - common ground of both supplies and of REXT.
   * - IOUT
     - analog
     - output
     - 10 uA sourced into a load between 0.5 V and VDDA - 0.8 V.
   * - REXT
     - analog
     - input/output
     - 120 kohm 0.1% to VSS. The pad and the board may add up to 5 pF
       (a transistor calibration with 5 pF and the model's pad sweep,
       doc/crossings.rst and doc/model.rst).
   * - CLK
     - VDDD
     - input
     - 32 MHz from the host.
   * - RST_N
     - VDDD
     - input
     - active-low reset of the logic, held low by the host until VDDD is
       valid.
   * - DONE
     - VDDD
     - output
     - high once the code is set, until the next reset.
   * - TRIM0 to TRIM5
     - VDDD
     - output
     - the trim code held in the logic, for the host to read.

Power-up and reset
------------------

The host holds RST_N low until VDDD is valid, because the logic has no
power-on reset of its own. With RST_N low the code is 100000, the mid-scale
code, and the replica and comparator are off. VDDA may come up before or after
VDDD and may still be ramping when RST_N is released. The start-up holds the
internal ready low until the bandgap core conducts and VDDA is good, that is
until 5/12 of VDDA passes VREF, and then raises it 2 to 4 us later. On a 1 ms
ramp ready first rises at the logic at 2.899 to 2.927 V of VDDA (startup
bench, CI run of commit d66aec5). Once ready is high the trip falls lower: on
ramps of 0.02 V/us the model bench read 2.93 to 2.95 V rising and 2.79 to 2.80
V falling, both read late by the comparator's lag of about 1 us.

The shifters that carry ready and the comparator's decision to VDDD hold no
state, so with VDDA off or below the trip the logic reads ready low and does
not start. With RST_N released at 1.5 us and VDDA ramped from 25 to 35 us,
DONE rose 20.8 and 21.1 us after the end of the VDDA ramp in two mismatch
samples at tt (bench cal_vdda_late, the same run). Before the last bit is
decided, a dip below the falling trip restarts the search. After that the code
is held and DONE stays high, even through a dip. Holding RST_N low again at
any time returns the outputs to their reset values at once, and its release
starts a new calibration.

Calibration
-----------

Once ready is high the logic waits 128 clocks for VREF and the loops to
settle and then decides bits 5 to 0, 64 clocks each:

.. list-table::
   :header-rows: 1

   * - clock of the bit
     - event
   * - 0
     - the bit is set (a set bit inserts its section, so the current falls)
   * - 1 to 57
     - the replica node settles into REXT and its pad (about 7 time
       constants of 120 kohm with 2 pF)
   * - 58, 59
     - strobe high; the comparator decides on the rising edge and holds the
       decision
   * - 62
     - the held decision is sampled: 1 (V(REXT) above VCMP, the current is
       high) keeps the bit

After bit 0 the replica and the comparator are switched off, and DONE rises
64 clocks later, once the output has recovered. The whole search takes
about 580 clocks (18 us) after ready, synchronisers included. The code is
then held until the next reset, and the host may stop CLK.

Electrical characteristics
--------------------------

Every figure below comes from the clean-clone CI run of commit d66aec5. The
corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, resistors,
capacitors and npn at their worst case) and ff_hot (ff, 3.6 V, 85 C, best
case), with VDDD at 1.2, 1.08 and 1.32 V. "Extracted" means that the bandgap
core and the sense resistor were simulated from their extracted netlists
(capacitance only) and every other analog block from its schematic. The
logic rows come from Icarus and the OpenROAD flow, and the model rows from
the real-number model (doc/model.rst).

.. list-table::
   :header-rows: 1
   :widths: 16 16 30 20 18

   * - row
     - limit
     - figure
     - corner
     - source
   * - function_typ
     - 9.6 to 10.4 uA
     - 10.045 uA, code 33
     - tt
     - extracted
   * - function
     - 9.6 to 10.4 uA
     - 9.969 to 10.045 uA (10.030 uA at ss_cold)
     - every corner
     - extracted
   * - accuracy
     - 9.6 to 10.4 uA
     - 9.782 to 10.180 uA; means 9.995 (tt), 10.055 (ss_cold), 9.948 uA (ff_hot)
     - 30 mismatch samples, 10 at each corner
     - extracted
   * - precal_spread
     - reported
     - 9.247 to 11.101 uA
     - the same 30 samples, at the reset code
     - extracted
   * - tempco
     - at most 120 ppm/K
     - 29.9 ppm/K (23.6 tt, 27.2 ff_hot)
     - ss_cold
     - extracted
   * - tempco_stretch
     - at most 50 ppm/K
     - 29.9 ppm/K; not every part, see below
     - ss_cold
     - extracted
   * - ripple
     - at most 1%
     - 0.726% (0.585 ss_cold, 0.715 ff_hot)
     - tt
     - extracted
   * - line_regulation
     - at most 0.5 %/V
     - 0.133 %/V
     - ff_hot
     - extracted
   * - compliance
     - at most 0.5%
     - 0.0068%
     - ff_hot
     - extracted
   * - settling
     - at most 25 us
     - 22.7 us (19.3 to 22.7)
     - ss_cold
     - extracted
   * - power
     - at most 400 uW
     - 229.4 uW without the logic, about 310 uW with its 81 uW
     - tt
     - extracted; logic from the flow
   * - model_agreement
     - at most 1%
     - 0.0011% (0.001% at tt and ss_cold), against the full calibration on transistors, the same code at every corner
     - every corner
     - model against extracted
   * - model_current (project)
     - 9.6 to 10.4 uA
     - 9.969 to 10.045 uA
     - ff_hot, tt
     - model
   * - bandgap_loop
     - at least 45 deg
     - 66.4 deg (74.4 tt, 76.0 ff_hot)
     - ss_cold
     - extracted
   * - vi_loop
     - at least 45 deg
     - 57.5 deg (59.1 tt, 59.6 ss_cold)
     - ff_hot
     - extracted
   * - startup
     - at most 1%
     - 0.093%
     - ss_cold, 1 us ramp
     - extracted
   * - startup_release
     - at most 100 nA
     - 1.87 nA
     - ss_cold, 1 us ramp
     - extracted
   * - npn_junctions
     - at most 1.5 V
     - 0.875 V
     - ss_cold, 1 us ramp
     - extracted
   * - trim_gates
     - at most 0.5%
     - 0.214%
     - ff_hot
     - extracted
   * - logic_bench
     - 0 failures
     - 0 of 4471 checks at each corner's figures
     - once
     - model and RTL
   * - logic_reset
     - 0 unknown outputs
     - 0
     - once
     - RTL
   * - flow_setup
     - slack at least 0 ns
     - 24.03 ns
     - slow, 5% derate
     - routed logic
   * - flow_hold
     - slack at least 0 ns
     - 0.113 ns
     - fast, 5% derate
     - routed logic
   * - flow_route
     - 0 violations
     - 0
     - 
     - routed logic
   * - supply_good (project)
     - 2.75 to 3.0 V
     - 2.899 to 2.927 V on the 1 ms ramp
     - ff_hot to ss_cold
     - extracted
   * - comparator (project)
     - 0 wrong, at most 31.25 ns, at most 10 nA off
     - 0 wrong, 4.17 ns, 0.92 nA
     - every corner at VDDA 3.0, 3.3, 3.6 V
     - extracted
   * - level_shift (project)
     - 0 failures
     - 0
     - every corner at VDDA 3.0, 3.3, 3.6 V
     - extracted
   * - late_vdda_accuracy (project)
     - 9.6 to 10.4 uA
     - 10.014 uA (code 33) and 10.131 uA (code 32), RST_N released at 1.5 us and VDDA on a 10 us ramp from 25 us
     - tt, 2 mismatch samples
     - extracted
   * - late_vdda_done (project)
     - VDDA at least 3.0 V when DONE rises
     - 3.300 V in the same runs
     - tt, 2 mismatch samples
     - extracted

The bandgap loop's operating point at ff_hot is found with every npn started
off, because the kit's npn model cycles in Newton iteration there from the
default start (doc/failures.rst). Outside CI the crossing corners read 62.8
to 82.1 deg (doc/crossings.rst).

Temperature coefficient with mismatch
-------------------------------------

The tempco rows see each corner without mismatch. ``make tempco-mismatch``
ran the held-code tempco bench with 10 mismatch samples at tt on commit
d34b321, outside CI (extracted bandgap core and sense resistor). Eight
samples ran through and read 15.8 to 70.6 ppm/K, with a mean of 31.0 ppm/K
and a sigma of 17.3 ppm/K. Two samples stopped in their power-ups with
"timestep too small" and were not counted (doc/crossings.rst). Every sample
meets the 120 ppm/K limit, and one in eight misses the 50 ppm/K stretch goal,
so the stretch figure holds for the typical part and not for every part.

Operating limits
----------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - VDDA
     - 3.0 to 3.6 V
   * - VDDD
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - IOUT pin voltage
     - 0.5 V to VDDA - 0.8 V
   * - REXT
     - 120 kohm 0.1%, pad and board at most 5 pF

The kit rates its sg13_hv gates at 3.3 V at 27 C. At VDDA 3.6 V the level
shifters and the comparator latch see the full supply on their gates, up to
3.6 V at 85 C (the startup bench prints the largest sg13_hv gate voltage,
3.600 V at ff_hot in the CI run of commit 14746c8). The full-swing devices are long (NMOS L of 0.6 um or more, PMOS
0.5 um or more) for this reason. No npn13G2 junction sees more than 1.5 V,
the kit's BVCEO being 1.4 V at least (0.875 V at most in the same run, at ss_cold on the 1 us ramp).

Area
----

Two blocks are drawn, and the rest of the analog part is schematic only.

.. list-table::
   :header-rows: 1

   * - block
     - size
     - area
     - source
   * - bandgap core (npn array, divider, resistors)
     - 195.3 x 102.2 um
     - 19960 um2
     - GDS built by the clean-clone CI run of commit 14746c8
   * - sense resistor with its trim sections and gates
     - 217.5 x 139.3 um
     - 30298 um2
     - the same run
   * - calibration logic, standard cells
     - 
     - 2914 um2
     - bench ``flow``, the same run

The error amplifier, bias, start-up, V-to-I amplifier, output legs,
comparator and level shifters are not drawn, so the datasheet gives no
area for the whole macro.

Curves
------

Each plot was drawn by ``make plots`` (bench/plot_curves.py) from the
figures that the benches printed in the clean-clone CI run of commit 14746c8.

.. image:: iout_temperature.png

IOUT over temperature with the code held from its search, at the three
corners (tempco bench).

.. image:: iout_vout.png

IOUT against the output pin voltage, from 0.5 V to VDDA - 0.8 V, at code
32 rather than the calibrated code (dcsweep bench).

.. image:: iout_vdda.png

IOUT against VDDA from 3.0 to 3.6 V with the output at 1.5 V, at code 32
(dcsweep bench).

.. image:: calibration.png

The calibration at tt after a 10 us ramp: V(REXT) with the replica on, the
code on the TRIM pins as each bit is tried and decided, and DONE (cal bench).

.. image:: rs_code.png

The sense resistor against the trim code at the three corners (trim bench).

.. image:: bandgap_layout.png

The drawn bandgap core.

.. image:: sense_resistor_layout.png

The drawn sense resistor.
