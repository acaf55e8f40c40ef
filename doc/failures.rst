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
