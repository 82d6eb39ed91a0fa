Time step stop with the extracted core
======================================

Failure
-------

With core1 simulated from its extraction, ``signoff sim signoff/orcif.toml conv --corner tt -j 1`` stopped with "Timestep too small ... cause unrecorded" at 51.07 us, in range 1, after 51 CPU seconds, so function_tt, function_corners and range1_charge gave no value at tt. The same command with ``--schematic`` (core1 without its wire-load estimates) ran to its end with q1_err_pct -0.20, q2_err_pct -0.22 and q1_worst_pct 0.20.

Cause
-----

Not found. The stop is of the kind described in the note Time step collapse at ss_cold, which depends on the trajectory and comes where an event is due. The extracted netlist has no floating node and no node with a single device terminal, and the dummy capacitors sit between VSS and VSS.

Trial
-----

A copy of the signoff run deck with ``chgtol=1e-16`` added to its options, run in plain ngspice, reached its end at tt in 218 CPU seconds. The conv post-processing on its output gave q1_err_pct 3.22 and q2_err_pct -0.13 (extracted core). A range-1 event then carries 3.2% more than 100 fC, outside the 1% of the range1_charge row, against -0.20% on the schematic. Part of that is the 1.13 fF that the extraction puts between the plates of C1a and C1b, the rest is not yet broken down. The bench itself was not changed.
