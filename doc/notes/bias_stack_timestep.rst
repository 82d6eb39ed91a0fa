Time step stop in the bias start-up stack at tt
================================================

Failure
-------

With the NMOS-only switches in place, the conv, ratio and rsthold decks at tt stopped with "Timestep too small ... cause unrecorded" at 7.36 us, inside the first reset, when nothing in the converter switches (signoff sim dev run and plain ngspice, schematic). The lin deck, whose first reset is the same, ran to its end, and earlier versions of the same switches passed conv, so the stop follows the trajectory, like the one described in the note Time step collapse at ss_cold.

Cause
-----

At the stop every node of the converter is quiet except the bias cell's start-up stack. The nodes SU1, SU2, SU3 and ST between the four 0.3 um / 150 um PMOS devices were moving at up to 23 mV/ns. These nodes carry no wire load, only the junctions of 0.3 um devices (about 0.1 fF), in series with hundreds of megohms, so Newton fails on them when the stack moves.

Fix
---

Not made here, because the bias cell is its own block. A wire load estimate of 1 fF on SU1, SU2, SU3 and ST, added to a dev copy of the netlist, let the conv and ratio decks run to their ends at 200 ns. The rsthold deck then ran to its end as well (q_err_pct 0.246). The conv figures matched a run of the unchanged netlist at a 20 ns maximum step to 0.001 points. The bias cell needs these wire loads, as every other net of the project has them.

The wire loads do not cure the other kind of stop. With a 190 ns maximum step in place of 200 ns, conv stopped at 89.2 us (range 2) without them and at 30.2 us (range 1) with them. Both times fall where an event is due, the kind described in the note Time step collapse at ss_cold, which is now seen at tt as well.
