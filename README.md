# PYRCAL

PYRCAL is a 10 uA current reference for IHP SG13G2 that trims itself at
power-up. A Brokaw bandgap makes VREF = 1.200 V, a voltage-to-current
amplifier forces it across an on-chip sense resistor RS, and cascoded PMOS legs
copy the sense current to the output IOUT and to a replica leg. During
calibration the replica current flows into an off-chip 120 kohm 0.1% resistor
(REXT). A clocked comparator compares V(REXT) with VCMP, a tap 0.5% below VREF,
and a 6-bit successive-approximation search in SystemVerilog steps the trim of
RS until they agree. The replica and the comparator are then switched off and
the code is held until the next reset.

RS is a chain of short rppd units, whose contact heads give them a negative
temperature coefficient, in series with rsil in the ratio that cancels the
first-order drift. The six trim sections are made of the same mix, so the drift
does not move with the code.

The bandgap's error amplifier has an NMOS input pair folded into an NMOS
mirror, so its input range reaches VDDA, where the collectors sit before the
core conducts. The start-up injects into the bases until both collectors are
pulled down, and ready waits for a timer and for a supply-good comparator that
holds it low until 5/12 of VDDA passes VREF (about 2.9 V).

```
          VDDA                                       VDDA
           |                                          |
   +----------------+   VREF    +--------+  gate  +-----------------+
   | bandgap        |---------->| vi_amp |------->| mirror          |---> IOUT
   | error_amp      |           +--------+        | sense, output,  |
   | startup, bias  |               ^ sense       | replica legs    |---> REXT (120 k, off chip)
   +----------------+               |             +-----------------+
       | VCMP     | ready     +----------------+       |     |
       |          |           | sense_resistor |<------+     |
       v          |           | RS, 6 sections |             |
   +------------+ |           +----------------+             |
   | comparator |<------------------------------------------ + REXT
   +------------+ |                ^ trim<5:0>
     | cmp        |                |
   level_down  level_down       level_up (trim, rep_en, cmp_en, strobe)
     |            |                |
   +-------------------------------------+
   | pyrcal_cal (VDDD, 32 MHz)           |---> DONE, TRIM<5:0>
   +-------------------------------------+
```

## Results

Every figure of this section comes from the clean-clone run of `.ci/run` on
commit d66aec5, with an empty HOME, which passed in 55 min 20 s and used
370.9 core-minutes: all four configurations ended SIGNOFF PASS, with
`signoff/pending` empty, and the four planted faults were caught. The bandgap
core and the sense resistor are simulated from their extracted netlists
(capacitance only) and every other block from its schematic, which is what
"extracted" means in the last column. Accuracy and the spread before
calibration are over ten mismatch samples at each of tt, ss_cold and ff_hot,
and the supply-order rows over two samples at tt.

| row | limit | figure (worst) | where | netlist |
|---|---|---|---|---|
| function_typ | 9.6 to 10.4 uA | 10.045 uA, code 33 | tt | extracted |
| function | 9.6 to 10.4 uA | 9.969 to 10.045 uA (10.030 ss_cold, code 26) | ff_hot, tt | extracted |
| accuracy | 9.6 to 10.4 uA | 9.782 to 10.180 uA over 30 samples | ff_hot sample 3, ss_cold sample 9 | extracted |
| precal_spread | reported | 9.247 to 11.101 uA (30 samples) | all samples | extracted |
| tempco | at most 120 ppm/K | 29.9 ppm/K (23.6 tt, 27.2 ff_hot) | ss_cold | extracted |
| tempco_stretch | at most 50 ppm/K | 29.9 ppm/K | ss_cold | extracted |
| ripple | at most 1 % | 0.726 % (0.585 ss_cold, 0.715 ff_hot) | tt | extracted |
| line_regulation | at most 0.5 %/V | 0.133 %/V | ff_hot | extracted |
| compliance | at most 0.5 % | 0.0068 % | ff_hot | extracted |
| settling | at most 25 us | 22.7 us | ss_cold | extracted |
| power | at most 400 uW | 229.4 uW, VDDA and VDDD of the cal bench; the logic's own 81 uW is left out (below) | tt | extracted |
| model_agreement | at most 1 % | 0.0011 % (0.001 tt, ss_cold), model against the full calibration on transistors | all | model against extracted |
| model_current (project) | 9.6 to 10.4 uA | 9.969 to 10.045 uA | ff_hot, tt | model |
| replica_ratio (project) | 0.995 to 1.005 | 0.99998 to 1.00000 | tt | extracted |
| late_vdda_accuracy (project) | 9.6 to 10.4 uA, VDDA 25 us after VDDD and RST_N | 10.014 uA (code 33) and 10.131 uA (code 32) | tt samples 1 and 2 | extracted |
| late_vdda_done (project) | VDDA at least 3.0 V when DONE rises, the same case | 3.300 V, DONE 20.8 and 21.1 us after the end of the VDDA ramp | tt samples 1 and 2 | extracted |
| bandgap_loop | at least 45 deg | 66.4 deg (74.4 tt, 76.0 ff_hot) | ss_cold | extracted |
| vi_loop | at least 45 deg | 57.5 deg (59.1 tt, 59.6 ss_cold) | ff_hot | extracted |
| startup | at most 1 % | 0.093 % | ss_cold, 1 us ramp | extracted |
| startup_release | at most 100 nA | 1.87 nA | ss_cold, 1 us ramp | extracted |
| npn_junctions | at most 1.5 V | 0.875 V | ss_cold, 1 us ramp | extracted |
| supply_good (project) | 2.75 to 3.0 V on the 1 ms ramp | 2.899 to 2.927 V | ff_hot to ss_cold | extracted |
| trim_gates | at most 0.5 % | 0.214 % | ff_hot | extracted |
| logic_bench | 0 failures | 0 of 4471 checks at each corner's figures | once | model and RTL |
| logic_reset | 0 unknowns | 0 | once | RTL |
| flow_setup | slack at least 0 ns | 24.03 ns | slow, 5% derate | routed logic |
| flow_hold | slack at least 0 ns | 0.113 ns | fast, 5% derate | routed logic |
| flow_route | 0 violations | 0 | | routed logic |
| comparator rows (project) | 0 wrong, at most 31.25 ns, at most 10 nA, 0 level-up failures | 0, 4.17 ns, 0.92 nA, 0 | every corner, VDDA 3.0/3.3/3.6 V | extracted |

The cal bench at tt ends at code 33 (100001) with DONE high, IOUT 10.045 uA
at 1.5 V, DONE 21.0 us after the end of the 10 us supply ramp and 229 uW. At
ss_cold it ends at code 26 and 10.030 uA, at ff_hot at code 42 and 9.969 uA,
each the code of the held-code trim search (doc/settling.rst). The
calibrated means of the ten samples are 9.995 uA at tt, 10.055 uA at ss_cold
and 9.948 uA at ff_hot, with sigmas of 0.096, 0.069 and 0.099 uA. The trim
step is about 1 %, about the spread of the mismatch samples around their
corner, so most samples end on their corner's code or the next.

The power row counts what the cal bench draws from VDDA and VDDD, level
shifters included, and the input hold-downs of the two level-downs draw about
1.2 uW of it. The logic in d_cosim draws nothing there, and the flow's
power report puts the logic's own share at 81 uW at 32 MHz (typical corner,
1.2 V, inputs toggling once in ten clocks). That share is left out of the
row's figure. With it the total is about 310 uW, still under 400 uW, and the
host can stop CLK once DONE is high, since the logic then holds its state.
The V-to-I amplifier's tails were raised from 2 to 6 uA so that the search
decides on a settled current, which took the power from 201.5 to 228.2 uW.

The crossing configuration and the drawn blocks, same run:

| configuration | result |
|---|---|
| signoff/bandgap.toml | SIGNOFF PASS: DRC, LVS, our extraction, the planted emitter fault caught by LVS, balance VREF 1.1932 to 1.2046 V |
| signoff/sense_resistor.toml | SIGNOFF PASS: DRC, LVS, our extraction, RS at code 32 109.06 to 127.85 kohm, steps 0.982 to 1.029 LSB, gate share at most 0.214 % |
| signoff/pyrcal_crossings.toml | SIGNOFF PASS: start-up at most 0.779 % off at the deadline (ss_hot_bcs, 1 us ramp), release at most 12.7 nA, npn junctions at most 0.947 V, ready at 2.898 to 2.953 V on the 1 ms ramp, trim gates at most 0.373 %, tempco 82.3 ppm/K at ss_cold_bcs (schematic) |
| layout/check_rules.py | LU.b and the wide-line spacing rules met on both blocks (LU.b at most 2.1 and 5.4 um) |

## Blocks and ports

| block | file | ports |
|---|---|---|
| bandgap | spice/bandgap.sp (generated by spice/gen_bandgap.tcl) | vdda vss base c1 c2 vref vcmp ptat |
| error amplifier | spice/error_amp.sp | vdda vss inp inn out bias |
| bias | spice/bias.sp | vdda vss ptat nbias0 nbias1 nbias2 nbias3 |
| start-up | spice/startup.sp | vdda vss sense c1 c2 vref inject ready |
| V-to-I amplifier | spice/vi_amp.sp | vdda vss vref sense gate bias |
| output legs | spice/mirror.sp | vdda gate sense iout rext rep_en rep_en_b cbias |
| sense resistor | spice/sense_resistor.sp (generated by spice/gen_sense_resistor.tcl from spice/sense_resistor_sizes.tcl) | top bottom trim0..5 trim_b0..5 |
| comparator | spice/comparator.sp | vdda vss inp inn en clk out |
| level shifters | spice/level_up.sp, spice/level_down.sp | vddd vdda vss in out out_b |
| top | spice/pyrcal.sp | pyrcal_analog, and pyrcal with the logic in d_cosim |
| calibration logic | rtl/pyrcal_cal.sv | clk rst_n ready cmp trim[5:0] rep_en cmp_en strobe done |

The top-level pins of `pyrcal` are VDDA, VDDD, VSS, IOUT, REXT, CLK, RST_N,
DONE and TRIM0 to TRIM5. The logic runs on the host's 1.2 V core supply VDDD,
and the host holds RST_N low until VDDD is valid.

## Calibration sequence

The host releases RST_N once VDDD is valid. VDDA may come up later or still
be ramping, because ready waits for it. The start-up raises ready 2 to 4 us
after the core conducts and the supply is good, that is once 5/12 of VDDA
passes VREF (about 2.9 V rising, and by design about 50 mV lower falling once
ready is high). The level-down shifters that carry ready and the comparator's
decision to VDDD hold no state, and each has a weak hold-down on its input, so
while VDDA is off or below the trip the logic reads ready low and waits.
Before the last bit is decided, a dip below the falling trip restarts the
search. After that the code is held and DONE stays high, and only RST_N low
starts a new calibration.

Once ready is high, the logic waits 128 clocks (4 us) and then tries bits 5
to 0 for 64 clocks each. The bit is set, the replica node settles for 58
clocks, the strobe is high for two clocks, and the held decision is read two
clocks later. A comparator output of 1 means V(REXT) > VCMP, so the current is
too high and the bit is kept. The reset code is 100000.

## Model and logic bench

model/pyrcal_model.sv is a real-number model of the analog part, written as
its equations around the real rtl/pyrcal_cal.sv, and it runs in Icarus and
Verilator (doc/model.rst). bench/model.tcl, the bench `model`, takes every
figure of the model from transistor runs at the corner: a held-code run and
the bandgap loop, the sense resistor and the comparator alone. It then runs
the model's own calibration and compares it with the full calibration on
transistors, the cal bench's deck with the logic in d_cosim, run inside the
same bench. The row model_agreement holds the two within 1%. The held-code
run is made at the code of that calibration, and no figure of the model is
taken from its current. The project row model_current holds the model's own
current within 9.6 to 10.4 uA, because a slip that moves a figure of the
model moves both currents together. The project row replica_ratio
(bench/ratio.sp) holds the output-to-replica current ratio within 0.5% of 1.

bench/logic_tb.sv is the self-checking bench of the logic inside the model.
At the figures of each corner (tests/cases/model_params_*.svh, printed by the
model bench) it checks the code that the transistors found, all 64 final
codes reached by the choice of REXT, a VDDA dip through the supply-good trip
in mid-search (the search starts again from the wait), RST_N in mid-search,
and that the model comparator's latch is reset whenever the strobe is low,
so that every decision is read from the set-reset stage. bench/reset_tb.sv
holds the inputs unknown during reset and fails on any unknown output. The
bench `logic` (bench/logic.tcl) runs both in Icarus and prints the failures
and the unknowns.

## Held-code and start-up benches

The benches tempco and psrr hold a trim code on the logic pins, which
bench/held_circuit.inc ties off. ngspice finds no DC operating point of the
whole circuit from zero, so each bench powers up once at the reset code (25 us,
5 ns largest step) and takes the node voltages of its last point as nodesets.
Every trial code of the search is then a DC operating point from those
nodesets, with the trim level shifters set to the trial's bits, and the
replica is switched off in a 6 us transient at the code found. tempco solves
its 11 temperatures outwards from the corner's own, each from the operating
point of its neighbour, and psrr runs its ripple transient from the settled
state. bench/tempco.tcl and bench/psrr.tcl share the procedures of
bench/held_op.tcl.

An operating point counts only if Newton iteration converged from its
nodesets. Gmin and source stepping are off, and ngspice's transient fallback
fails the point. Its VREF must be within 2% of the power-up's, and the
operating point at the reset code must reproduce the power-up's last point
within 1 mV on the core's nodes. At ff_hot Newton iteration does not converge
from ngspice's own junction start, because the kit's VBIC npn cycles there at
85 C and a few tens of nA (doc/failures.rst, the bandgap loop at ff_hot). A
point that fails is solved again with every npn of the power-up started off,
which converges at ff_hot (tempco 27.2 ppm/K, code 42, and ripple 0.715 %,
the same as the power-up decks read). Where that fails too, the benches
print a note and run their power-up decks (bench/tempco_powerups.inc,
bench/psrr_powerups.inc), in which every trial and temperature powers the
circuit up from zero as before; no run of the CI runs of commits 14746c8 and
d66aec5 fell back.

The old figures below come from `signoff sim` of commit 0d6a30d and the new
ones from `signoff sim` of the working tree of commit 5c19cc3, with the
bandgap core and the sense resistor extracted, as in CI. CPU time is the
user time of the whole `signoff sim`, with the machine shared.

| tempco | code | tc_ppm | IOUT at -40 / 35 / 85 C | CPU |
|---|---|---|---|---|
| tt, old | 33 | 23.68 | 10.01681 / 10.04652 / 10.03564 uA | 723 s |
| tt, new | 33 | 23.51 | 10.01682 / 10.04632 / 10.03556 uA | 115 s |
| ss_cold, old | 26 | 30.05 | 10.03211 / 10.06899 / 10.06391 uA | 776 s |
| ss_cold, new | 26 | 30.09 | 10.03189 / 10.06896 / 10.06385 uA | 121 s |
| ff_hot, old | 42 | 26.48 | 9.94349 / 9.97643 / 9.96777 uA | 792 s |
| ff_hot, new (power-up deck) | 42 | 26.48 | the same | 802 s |
| ff_hot, npns started off (commit 14746c8, after the V-to-I and trim-gate change) | 42 | 27.20 | 9.94202 / 9.97588 / 9.96628 uA | 268 s of run time |

The old power-ups read IOUT from 23 to 25 us. At ss_cold their points from -40
to -2.5 C are 0.1 to 0.5 nA higher because the loops were still settling: at
-15 C a power-up of the same deck read 10.05079 uA from 23 to 25 us and
10.05026 uA from 33 to 60 us, against 10.05027 uA as an operating point. At
tt the old point at 35 C is 0.20 nA higher, and there a power-up to 60 us read
10.0465 uA all the way from 23 us. At 60 us VREF sat 27 uV and the collectors
72 uV from the operating point, while nodes that only leakage charges were
still far from it: the disabled comparator's tail at 0.23 V against 0.02 V,
and the gate of the start-up's injection mirror at 2.999 V against 3.031 V,
still rising. We have not traced which of them holds VREF off. The
differences move the box figure by less than 0.2 ppm/K. These power-ups were
hand runs of the held-code deck at the code found, with the corner files of
the new runs. With two mismatch samples at tt the new bench read 25.34 and
33.40 ppm/K at code 33, where `make tempco-mismatch` on commit d34b321 read
25.5 and 33.4 ppm/K (doc/crossings.rst).

| psrr | code | ripple_pct | CPU |
|---|---|---|---|
| tt, old | 33 | 0.57759 % | 317 s |
| tt, new | 33 | 0.57758 % | 99 s |
| ss_cold, new | 26 | 0.47931 % | 88 s |
| ff_hot, new (power-up deck) | 42 | 0.70556 % | 390 s |
| ff_hot, npns started off (commit 14746c8, after the V-to-I and trim-gate change) | 42 | 0.71474 % | 220 s of run time |

The startup bench's 1 ms ramp took every step at its 20 ns limit, 51700 of
them, since ngspice keeps one largest step for a whole run and the
supply-good trip needs small ones. At 100 ns everywhere the run at tt stopped
there with "timestep too small" at a bandgap npn, as the ff_cold run had at
50 ns. On ramps of 100 us or more the bench now adds a step marker, a 2 MHz
sine current into a capacitor of its own while VDDA is between 2.7 and
3.05 V, which holds the step near 17 ns there through the truncation-error
control, and the rest of the ramp runs at up to 100 ns. The marker senses
VDDA and loads nothing, and the 1 and 10 us ramps run the same deck as
before. At tt the 1 ms run took 15700 steps, and the rows' figures were those
of the old run but for VDDA at ready, 2.9152 V against 2.9153 V. All seven
corners of the two configurations ran through on the 1 ms ramp:

| 1 ms ramp, new | VREF error at the deadline | injection left | largest npn voltage | VDDA at ready | CPU |
|---|---|---|---|---|---|
| tt | 0.00008 % | 0.044 nA | 0.767 V | 2.9152 V | 129 s (369 s old) |
| ss_cold | 0.00008 % | 0.022 nA | 0.852 V | 2.9267 V | 152 s (359 s old) |
| ff_hot | 0 % | 0.022 nA | 0.702 V | 2.8992 V | 121 s |
| ss_cold_bcs | 0 % | 0.022 nA | 0.862 V | 2.9316 V | 134 s |
| ss_cold_bcs_3v3 | 0 % | 0.022 nA | 0.875 V | 2.9336 V | 116 s |
| ff_cold | 0 % | 0.022 nA | 0.855 V | 2.8976 V | 127 s (299 s old) |
| ss_hot_bcs | 0.00008 % | 0.022 nA | 0.683 V | 2.9531 V | 131 s |

The old runs at ss_cold and ff_cold printed the same figures, but for VDDA at
ready at ss_cold, 2.9266 V. VDDA at ready agrees within 1 mV with the CI runs
that the results above and doc/crossings.rst record at the other corners.

## Calibration logic layout

We take rtl/pyrcal_cal.sv through the stock OpenROAD-flow-scripts flow for
ihp-sg13g2 with the sg13g2_stdcell library, at 32 MHz. flow/run.tcl runs the
flow with flow/config.mk and flow/pyrcal_cal.sdc, then opens the routed
database in OpenROAD once for each Liberty corner and reads the figures from
the reports it writes. `make flow` runs it into build/flow, and signoff runs it
as the bench `flow` in its own run folder. The flow needs
OpenROAD-flow-scripts under `$FLOW_HOME` (/opt/orfs/flow when unset) and
writes nothing there.

The flow repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
corners together, with a hold margin of 0.1 ns. The sign-off timing then loads
one corner at a time and applies a 5% derate to cells and nets (0.95 early,
1.05 late). Both corners read the same parasitics, because the platform has one
set of extraction rules. Power is read at the typical corner (1.2 V, 25 C),
with inputs toggling in one clock out of ten and the clock toggling every
cycle.

The constraints are a 31.25 ns clock on clk and budgets of 20% of the period
on rst_n and on every output. ready and cmp are false paths, because they come
from the analog part through level shifters and each enters a two-flop
synchroniser. Note that rst_n is released without a synchroniser of its own.
The logic tolerates a release that reaches the registers in different
cycles, since every register of the search holds its reset value until ready
has passed the synchroniser. The SDC times rst_n as an input from the host's
clock domain.

| figure | value | where |
|---|---|---|
| setup_slack_ns | 24.0273 ns | slow, recovery of count[0] from rst_n |
| hold_slack_ns | 0.1127 ns | fast, cmp_sync[0] to cmp_sync[1] |
| route_violations | 0 | detailed router's last iteration |
| power_uw | 80.97 uW | typical, 32 MHz |
| area_um2 | 2914 um2 | 29 flip-flops and 157 other cells, 40% of the core |

These figures come from the bench `flow` in the clean-clone CI run of commit
3622e42, and `signoff sim signoff/pyrcal.toml flow` printed the same on the
working tree that added the flow, in about 1 min 10 s on two cores. The setup
slack is set by the 6.25 ns port budgets, and the paths between registers
have more. The flow's own setup and hold figures were 24.09 and 0.13 ns.

A few settings differ from the platform's defaults:
- The clock tree keeps to the library's fanout limit of 8 (CTS_CLUSTER_SIZE 8,
  CTS_BUF_DISTANCE 100), which binds clock buffers too.
- The platform's tracks miss the cell grid, so flow/make_tracks.tcl puts the
  Metal1 to Metal5 tracks on the cell pitches (0.48 um in x, 0.42 um in y),
  and flow/fastroute.tcl sets a layer adjustment of 0.3.
- The fill has no decap cells, and flow/fill.tcl places it ahead of the
  detailed router, so the router's DRC report covers it.

The flow's `make lvs` is not run, because it fails as installed. The parsing of
the reports is in flow/reports.tcl, and its known-answer cases are
tests/cases/flow_*.txt, run by tests/run.tcl.

## Drawn blocks

The bandgap core and the sense resistor are drawn by Magic Tcl scripts,
layout/bandgap.tcl and layout/sense_resistor.tcl, from the kit's npn13G2
cells and Magic's IHP device generators. layout/fix_gds.py adds the resistor
marker layers that Magic leaves out. Each block has a configuration of kind
analog (signoff/bandgap.toml, signoff/sense_resistor.toml) with DRC, LVS,
extraction and a row on the block alone, and signoff/pyrcal.toml simulates
both from their extracted netlists (capacitance only). The sizes are those of
the GDS that the clean-clone CI run of commit 14746c8 built (signoff printed
19960 and 30298 um2). The sense resistor grew from 20549 um2 when each trim
gate got its bypass and discharge switches and larger filter capacitors.

| block | size | array | row of its own |
|---|---|---|---|
| bandgap | 195.3 x 102.2 um | 14 x 14 npn13G2, 16 unit-side in a common centroid, 48 dummies | balance VREF 1.17 to 1.23 V |
| sense_resistor | 217.5 x 139.3 um | 131 LSB cells in one array with a ring of 50 dummy cells | RS at code 32, every step, gate share |

Both blocks are signed off on our own extraction, layout/extract.tcl (Magic,
capacitance only), set as `extracted` in the configurations. It writes every
npn13G2 as the schematic has it, `Nx=1 selft=0`, leaves out every device with
all its terminals on one net (the dummies) and capacitors under 0.1 fF.
signoff's own extraction writes the npn with nx alone, so the kit's default
selft=1 applies, and with self-heating the power-up transients stopped 3 us
into the ramp. Its 4840 capacitors on the sense resistor, 3943 of them under
0.1 fF, made the trim bench take 520 s against 50 s with ours, and the
whole-circuit benches slowed with it. What our extraction leaves out is 6% of
the sense resistor's capacitance. These figures come from runs on the
working tree before commit f8b2e07 (doc/failures.rst).

layout/check_rules.py measures two of the kit's rules on both GDS files,
besides the kit's deck that signoff runs: LU.b (every N+ area outside a well
within 20 um of a substrate tie, measured as a true distance from every
point) and the wide-line spacing rules of Metal1 to Metal5 and TopMetal2.
`make rules` prints its result and fails on any violation. Its known-answer
cases are tests/cases/rules_*.txt, which tests/rules.tcl turns into GDS with
KLayout's Python module.

## Running it

The project needs ngspice with d_cosim and Icarus (ivlng), Icarus Verilog,
Verilator, yosys with read_slang, Tcl, Magic, Netgen, KLayout with its Python
module (for layout/check_rules.py and layout/fix_gds.py, taken from
`$PYTHON_EXE`), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the
IHP SG13G2 PDK under `PDK_ROOT`, and `signoff`, the
sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failing item is on the list in
`signoff/pending`.

On a fresh machine, the calibration bench at the typical corner and the tests:

    make cal-tt
    make test

`.ci/run` installs what is missing, builds everything (`make`, with both
layouts and our extraction), runs the tests and the rule script, and then
`signoff run` on every configuration in signoff/, printing the time of each.

`.ci/run` runs the configurations side by side and prints the time of each and
the CPU time of the whole check (user and system time of every child it
waited for, builds and tests included). In the clean-clone run of commit
d66aec5, with an empty HOME and no other work on the machine, the whole run
took 55 min 20 s on 8 cores and 370.9 core-minutes: signoff/bandgap.toml
73 s, signoff/sense_resistor.toml 206 s, signoff/pyrcal_crossings.toml 712 s
and signoff/pyrcal.toml 3250 s. Its machine ran the decks about half as
fast as the earlier runs did. There the cal deck at tt took 415 s of one core
on commit 15bb6c5, before the level-down change, and 424 s on d66aec5 (two
`signoff sim` runs side by side, timed with /usr/bin/time), against about
200 s in the earlier runs. The clean-clone runs of commits 14746c8 and
7b51023 took 29 min 55 s and 32 min 55 s, and 224.8 and 249.3 core-minutes.
The two runs of cal_vdda_late, which d66aec5 added, took 18.1 of the run
minutes below. The wall time is past the 30 minute aim, and the CPU time is
past the 200 core-minutes at which a 2-core machine would still finish inside
CI's 120 minutes, so that budget is not met.

The table sums the run time of every simulation run in the run folders of
d66aec5 by bench (`tclsh bench/run_times.tcl build/signoff/NAME`, from the
time signoff starts a run to its last file). The four configurations' runs
shared the 8 cores, so the run minutes add up to more than the CPU time. The
last column scales them by the ratio of the check's CPU time, less about a
minute of builds and tests, to the summed run time. That ratio is one figure
for the whole run, so the column is an estimate of each bench's share, not a
measurement.

| bench | configuration | runs | run minutes | core-minutes, scaled |
|---|---|---|---|---|
| cal | pyrcal | 33 | 256.2 | 205.4 |
| cal_vdda_late | pyrcal | 2 | 18.1 | 14.5 |
| model | pyrcal | 3 | 29.6 | 23.7 |
| startup | pyrcal | 9 | 22.9 | 18.4 |
| startup | pyrcal_crossings | 12 | 60.4 | 48.4 |
| trim | all three | 14 | 28.2 | 22.6 |
| tempco | pyrcal, pyrcal_crossings | 4 | 15.4 | 12.4 |
| psrr | pyrcal | 3 | 10.1 | 8.1 |
| comparator | pyrcal | 9 | 3.6 | 2.9 |
| bgloop | pyrcal | 3 | 3.5 | 2.8 |
| dcsweep | pyrcal | 3 | 2.3 | 1.8 |
| ratio | pyrcal | 3 | 1.8 | 1.4 |
| flow | pyrcal | 1 | 1.5 | 1.2 |
| planted faults | pyrcal, bandgap | 8 | 5.5 | 4.4 |
| viloop, logic, bandgap_core, DRC, LVS, extraction | all |  | 2.2 | 1.8 |
| all | | | 461.3 | 369.8 |

The 38 calibrations (33 in the cal rows, 2 in cal_vdda_late, 3 in the model
bench) are about two thirds of the CPU time. A calibration took about 200 s
of one core alone on the machine of the earlier runs (14207 time points at
tt, two thirds of them set by the 4 ns largest step that keeps the host
clock's edges within a few ns). Larger steps were
tried in hand runs of the cal deck and refused: at 8 and 10 ns at tt, and
with XSPICE's trtol of 7 at 4 ns at ss_cold and ff_hot, Icarus reported time
going back after rejected steps, so the logic had already run past a time
that the analog solution then took back. What the run of 14746c8 saved against the
331.7 core-minutes of commit 0d6a30d came from the held-code benches (tempco
723 to 115 s and psrr 317 to 99 s of one core at tt, with Newton operating
points after one power-up), the 1 ms start-up (369 to 129 s, small steps only
around the supply-good trip), the model bench (409 to 333 s with the full
calibration in place of its six-power-up search), the replica fault on the
30 s ratio bench in place of the model bench, and the cal run ending 1 us
after DONE (6 to 16 % of its simulated time). The per-run figures are
`signoff sim` runs at tt timed with /usr/bin/time on commits 0d6a30d and
5c19cc3, on a machine shared with other runs.

Other make targets: `make flow` takes the calibration logic through
OpenROAD into build/flow, `make logic` runs the logic bench into build/logic,
`make crossings`, `make records` and `make tempco-mismatch` run the cases
outside CI that doc/crossings.rst records, `make model-records` runs the
model's long cases that doc/model.rst records, `make plots` draws the
datasheet curves (below) and `make signoff` runs every configuration.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project. Its
first lines say that it is a deliberate test bug.

| fault | patch | slip | caught by |
|---|---|---|---|
| npn_on_wrong_emitter (signoff/bandgap.toml) | tests/faults/bandgap_emitter_net.patch | one 8x-side npn of the drawn array wired to the wrong emitter bus | LVS of the bandgap core |
| replica_mirror_length | tests/faults/replica_length.patch | the replica's mirror device entered with L = 9 um in place of 10 um | replica_ratio (0.8975 at tt) |
| vi_pair_on_one_tail | tests/faults/vi_amp_pair_source.patch | the second input device of the V-to-I amplifier left on the first tail node | vi_loop |
| kept_bit_reversed | tests/faults/logic_kept_bit.patch | the logic keeps the inverse of the comparator's decision | logic_bench |

## Datasheet curves

The benches print the points of the main curves as figures that no row
judges, and bench/plot_curves.py draws them from the run folder of a signoff
run. signoff's spec/values.csv holds the figures of the rows alone, so the
script reads every bench's own log (spec/BENCH/CORNER/run.log) through
bench/run_figures.tcl. It fails on a missing log or figure, on a figure that
is printed twice or is not a number, and on a log with an ngspice error, so a
curve is drawn whole or not at all. For example, after a clean-clone CI run:

    make plots RUN=build/signoff/pyrcal COMMIT=abc1234

The target installs matplotlib into its own environment under build/ and
writes the PNGs (600 x 400 px) to doc/, or to `PLOT_FOLDER`. Every caption
names the commit, and that the figures come from the schematic with the
extracted bandgap core and sense resistor.

| PNG | bench and corners | figures |
|---|---|---|
| iout_temperature.png | tempco, tt, ss_cold, ff_hot | t_t00_c to t_t10_c, iout_t00_ua to iout_t10_ua |
| iout_vdda.png | dcsweep, the three corners | vdda_line00_v to vdda_line12_v (3.0 to 3.6 V), iout_line00_ua to iout_line12_ua |
| iout_vout.png | dcsweep, the three corners | vout_compliance00_v to vout_compliance12_v (0.5 V to VDDA - 0.8 V), iout_compliance00_ua to iout_compliance12_ua |
| rs_code.png | trim, the three corners | rs_code00_kohm to rs_code63_kohm |
| calibration.png | cal, tt | record_points, then time_s000_us, vrext_s000_v, code_s000 and done_s000 onwards |

The calibration record is sampled every 0.25 us from the end of the supply
ramp to DONE + 1 us (89 samples at tt), with the code read from the TRIM pins.
The committed PNGs were drawn by `make plots` from the run folder of the
clean-clone CI run of commit 3622e42.

## Documents

- `doc/datasheet.rst` describes the IP for an integrator, with every row of
  the specification and its run.
- `doc/model.rst` holds the model's equations, how its figures are taken and
  its long cases.
- `doc/design_review.rst` holds the review table of the plan and of the first
  whole circuit.
- `doc/failures.rst` holds the design failures met so far, with cause and fix.
- `doc/crossings.rst` holds the crossing and long calibration runs and the
  tempco over mismatch samples, with their misses.
- `doc/bandgap_layout.png` and `doc/sense_resistor_layout.png` show the drawn
  blocks (made by layout/plot_layout.py from the built GDS).
