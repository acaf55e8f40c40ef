* pyrcal_analog with its logic pins tied off, for the benches that hold a code
* and power up from zero

.include held_circuit.inc

* VDDD rises in 0.5 us and VDDA after it, as in the start-up bench
vddd_source vddd 0 dc {vddd} pwl(0 0 0.5u {vddd})

* no nodesets: the benches start from zero with uic, where a nodeset would
* become an inconsistent initial state
