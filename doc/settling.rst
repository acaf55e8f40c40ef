Settling at the strobes
=======================

The search decides each bit on V(REXT) at its strobe, 58 clocks (1.81 us)
after the bit is set. The decision is the one the held code would give only
if the replica current at that instant is within 0.05% of the current the
same code gives once settled with the replica and comparator off. Three
things settle in those 1.81 us: the trim gate of the bit that changed, the
V-to-I loop that drives the 21 pF gate node of the legs, and REXT with its
pad and the comparator's input (a time constant near 0.28 us in the hand runs
below). A bit change steps RS by up to 32%, so each of them has to come
within a few parts in ten thousand of its step.

Circuit
-------

Each trim section has a transmission gate whose two gate lines are filtered,
so that VDDA ripple on the level-up outputs does not reach RS through the
gates' oxide (doc/failures.rst). A filter slow enough for the ripple is too
slow for the search, so the NMOS gate, which is the one that couples the
ripple while the bit is clear, gets its edges through switches and only its
steady level through the filter:

.. list-table::
   :header-rows: 1

   * - device (per section)
     - size
     - role
   * - Xrn, Xcn
     - rhigh 0.5 x 85 um, NMOS capacitor 600 um2 (250 kohm, 2.6 pF)
     - NMOS gate filter from trim_b
   * - Xbn
     - PMOS 8 / 0.5 um from trim_b to the NMOS gate
     - turns the gate on after the bit is cleared, to within 60 mV of VDDA in
       50 ns at ss_cold (hand runs below)
   * - Xrb, Xcb
     - rhigh 0.5 x 85 um, NMOS capacitor 64 um2
     - delay that keeps Xbn on while the gate charges, then off
   * - Xdn
     - NMOS 1 / 0.6 um from the gate to trim_b, gate on trim
     - pulls the NMOS gate fully off while the bit is set
   * - Xrp, Xcp
     - rhigh 1.25 x 85 um, NMOS capacitor 300 um2 (90 kohm, 1.3 pF)
     - PMOS gate filter from trim
   * - Xdp
     - PMOS diode 1 / 0.6 um
     - turns the PMOS gate off fast

The V-to-I amplifier (spice/vi_amp.sp) runs its pair on two 6 uA tails, and
its 85 kohm rppd degeneration has a 1.35 pF MIM capacitor across it. Its zero
sits near 1.4 MHz, on the pole of the sense node itself (RS with about 1.3 pF
of trim gates), so the loop settles like a single pole. At code 32 it crosses
at 1.38, 1.62 and 1.22 MHz with 59.1, 59.6 and 57.5 degrees at tt, ss_cold
and ff_hot (viloop bench on commit 00dba98, sense resistor extracted), against
0.43 MHz and 62.7 degrees at tt before (the same bench on commit 0d6a30d). The extra tail current costs 27 uW at
tt (cal bench, below).

The sense resistor is drawn with these devices (layout/sense_resistor.tcl),
DRC and LVS clean, and its trim steps stay within 0.98 to 1.03 LSB with at
most 0.214% of gate resistance at the three corners (``signoff run
signoff/sense_resistor.toml`` on commit 00dba98). Each row gained a filter
line, the bypass devices and a wider NMOS filter capacitor, and the block
grew from 20549 um2 (datasheet, GDS of commit 7d9275b) to 30298 um2.

Record
------

``make cal-strobe`` runs the record at tt, ss_cold and ff_hot, three
simulations at a time, into build/records/cal_strobe, and prints one table a
corner. ``STROBE_CORNERS`` picks corners and ``STROBE_AT`` passes settings
such as ``rext_ohm=116.4e3`` to both decks. It takes about 15 minutes.

- bench/cal_strobe.sp is the cal bench (bench/cal_common.inc) with the sense
  node, VREF and VCMP saved. At the rising edge of each strobe at the logic's
  pin it prints V(sense) - VREF, V(REXT) - VCMP, V(REXT), IOUT and the trial
  code on the trim pins.
- bench/cal_strobe_held.sp takes the run's final code and powers the circuit
  up with each of its six trial codes held at the logic pins
  (bench/held_code.inc), once with the replica and comparator off and once on.
  Each is read as the mean over the last microsecond of 30 us.
- bench/cal_strobe.tcl pairs the two logs bit by bit and prints the table.

.. list-table::
   :header-rows: 1

   * - column
     - meaning
   * - kept, held
     - the search's decision, and the held code's (V(REXT) above VCMP with
       the replica on). Where they agree at every bit, the held-code search
       ends on the same code (``held_differs_at = none``).
   * - sense_mv, held_mv
     - V(sense) - VREF at the strobe, and held with the replica off
   * - rext_mv
     - V(REXT) - VCMP at the strobe
   * - loop_pct
     - V(sense) at the strobe against the held value with the replica on, in
       % of VREF, which is the V-to-I loop not yet at its level
   * - gate_pct
     - IOUT at the strobe against held, less the loop part, which is RS not
       yet at its value or gate charge still flowing into it
   * - pad_pct
     - V(REXT) against held, less the IOUT part, which is the lag of REXT and
       its pad behind the legs
   * - shift_pct
     - held IOUT with the replica and comparator on against off
   * - total_pct
     - V(REXT) at the strobe against the held state of its code, that is the
       replica current the comparator sees against the held current, and
       about the sum of the four parts

The columns split the error by where it shows, not by its cause. A loop that
is still following a slow gate shows in loop_pct, and REXT following a slow
current shows in pad_pct.

First design
------------

The record on commit b567d9e (the circuit before the change, bandgap core and
sense resistor extracted, the rest schematic) read, in %:

.. list-table::
   :header-rows: 1

   * - corner, bit
     - code
     - loop
     - gate
     - pad
     - shift
     - total
   * - tt, 5
     - 32
     - -0.013
     - 0.023
     - -0.016
     - 0.000
     - -0.007
   * - tt, 4
     - 48
     - -0.144
     - 0.169
     - -0.230
     - 0.000
     - -0.205
   * - tt, 3
     - 40
     - -0.200
     - -0.087
     - -0.352
     - 0.000
     - -0.640
   * - tt, 2
     - 36
     - -0.276
     - -0.001
     - -0.425
     - 0.000
     - -0.701
   * - tt, 1
     - 34
     - -0.311
     - 0.015
     - -0.422
     - 0.000
     - -0.719
   * - tt, 0
     - 33
     - -0.324
     - 0.022
     - -0.414
     - 0.000
     - -0.716
   * - ss_cold, 5
     - 32
     - 0.000
     - -0.007
     - 0.007
     - 0.000
     - -0.001
   * - ss_cold, 4
     - 16
     - -0.483
     - 0.093
     - -1.350
     - 0.000
     - -1.739
   * - ss_cold, 3
     - 24
     - -0.093
     - -0.037
     - 0.120
     - -0.001
     - -0.011
   * - ss_cold, 2
     - 28
     - -0.048
     - -0.024
     - 0.078
     - 0.000
     - 0.006
   * - ss_cold, 1
     - 26
     - -0.367
     - -0.216
     - -0.291
     - 0.000
     - -0.874
   * - ss_cold, 0
     - 25
     - -0.373
     - -0.247
     - -0.223
     - 0.000
     - -0.842

The large errors come right after a bit is cleared (at tt the strobes of
bits 3 to 0 follow the clearing of bits 4 to 1, at ss_cold those of bits 4,
1 and 0 follow bits 5, 2 and 1), and at tt bit 4 the 14% step alone left
0.2%. The held state with the replica and comparator on
differs from the one with them off by at most 0.001%, so all of it is
settling. A cleared bit's NMOS gate rose through its 250 kohm filter with a
time constant of about 0.35 us at tt and 0.5 us at ss_cold, the loop with
its 0.43 MHz crossover followed RS late, and REXT followed the legs late
again. At ss_cold bit 1 the strobe
read V(REXT) 5.25 mV under VCMP where the held code gives 5.28 mV over it,
so the search cleared the bit and ended on code 25 (10.140 uA) in place of
26. Hand runs of a deck that steps the trim pins through the same codes
(held_code.inc with timed sources, sense resistor extracted, not committed)
split it by cause at tt. With the filter resistor cut to 15 kohm the worst
bit fell from 0.68% to 0.10%, and what was left was the loop and REXT on the
14% step of bit 4. The same runs give the time constants above.

Present design
--------------

The record on commit 00dba98 (bandgap core and sense resistor extracted,
the rest schematic), total in %, with the worst part beside it:

.. list-table::
   :header-rows: 1

   * - bit
     - tt
     - ss_cold
     - ff_hot
   * - 5
     - 0.007
     - 0.000
     - 0.002
   * - 4
     - 0.024 (pad 0.018)
     - -0.031 (pad -0.045)
     - 0.041 (pad 0.074)
   * - 3
     - -0.014
     - 0.020
     - -0.015
   * - 2
     - -0.009
     - 0.010
     - 0.020
   * - 1
     - -0.006
     - -0.012
     - -0.004
   * - 0
     - -0.005
     - 0.005
     - 0.017
   * - final code, held decisions
     - 33, the same at every bit
     - 26, the same at every bit
     - 42, the same at every bit

The loop part is at most 0.001% and the shift 0.001%. What is left is REXT
following the 14 to 19% step of bit 4, which no change on the chip removes.
At ff_hot bit 5 IOUT is still 0.08% low at the first strobe while V(REXT) is
on its held value, so the output leg, not the replica, is settling there.

Calibration
-----------

``signoff sim signoff/pyrcal.toml cal --samples 0`` on commit 00dba98 at the
three corners, and ``make cal-strobe STROBE_CORNERS=tt STROBE_AT=...`` for the
REXT cases, whose search deck is the cal bench with more nodes saved. The
ss_bcs_hot case ran from records/pyrcal_records.toml. The held-code search is
the psrr bench's at the corners and at ss_bcs_hot, and the record's held
decisions for the REXT cases. All are with the bandgap core and the sense
resistor extracted.

.. list-table::
   :header-rows: 1

   * - case
     - code
     - held-code search
     - IOUT
     - to DONE
   * - tt
     - 33
     - 33
     - 10.045 uA
     - 21.01 us
   * - ss_cold
     - 26
     - 26
     - 10.030 uA
     - 22.69 us
   * - ff_hot
     - 42
     - 42
     - 9.969 uA
     - 19.32 us
   * - tt, REXT 116.4 kohm
     - 30
     - 30
     - 10.351 uA
     - 21.01 us
   * - tt, REXT 123.6 kohm
     - 37
     - 37
     - 9.663 uA
     - 21.01 us
   * - tt, 10 pF on REXT
     - 33
     - 33
     - 10.047 uA
     - 21.00 us
   * - ss, 85 C, 3.0 V, res bcs (ss_bcs_hot)
     - 42
     - 42
     - 10.154 uA
     - 21.13 us

With 10 pF the pad's time constant is about 1.2 us, and the record reads up
to 4.1% at bit 4. The decisions still agree at every bit there, because no
trial code lies that close to VCMP at tt. Nothing holds this case to
0.05%, and a code near a boundary can end one step off with that pad.

The first design ended on 33 at tt and 25 at ss_cold (10.140 uA) in the same
bench on commit b567d9e. Power after calibration at tt is 228.2 uW, against
201.5 uW before. The ripple bench reads 0.726, 0.585 and 0.715% at tt,
ss_cold and ff_hot and 0.662% at ss_bcs_hot (psrr bench on commit 00dba98),
against 0.578% at tt in the datasheet's run. The faster loop passes more of
VREF's own ripple and of what the gates couple into RS, and the larger NMOS
filter capacitor holds the total there.

Other rows
----------

On commit 00dba98 the V-to-I loop keeps 55.4 to 61.5 degrees at the ten
corners of ``make crossings`` (viloop bench from records/pyrcal_records.toml,
worst at ff_cold_3v0), and the start-up on the 1 and 10 us ramps leaves VREF
at most 0.093% off at the three corners and 0.022% at those ten on the 10 us
ramp (startup bench). The crossing configuration's start-up on the 10 us ramp
and its trim bench, which use the schematic sense resistor, read at most
0.0044% and a gate share of 0.373% (ss_hot_bcs, 3.0 V), the same share as
before. Not run on this commit: the model bench and the tempco, dcsweep and
comparator benches, the mismatch samples, and the start-up on the 1 ms ramp.
