core1 layout
============

core1 holds the range-1 feedback pair C1a and C1b, their swap and precharge switches and the discriminator. It is drawn by ``layout/core1.tcl``, a Magic script that places the kit's device generators (sg13_hv_nmos, sg13_hv_pmos, cap_cmim) and paints the wiring between them. ``make layout`` writes ``build/layout/core1.gds`` and the LVS schematic ``build/layout/core1.spice``, which is the xschem netlists of sw, tg and disc followed by ``spice/core1.spice``. The discriminator was drawn from xschem/disc.sch as of commit 2c595ea.

.. image:: core1_layout.png

Floorplan
---------

The transistors stand in two rows, NMOS below and PMOS above, with a routing channel between them. Every net has one Metal3 track in the channel. Sources and drains rise to their tracks on Metal2 and gates on Metal4, so the terminals of one device never run side by side on one layer. A p+ substrate tie runs under the NMOS row and an n+ well tie over the PMOS row, each on Metal1 and tied to its track at the left end. The n-well covers the whole PMOS row.

The devices are placed left to right in six sections: the switches of C1a, the switches of C1b, and the discriminator's bias and input exchange, preamplifier, gain stage and output stage. Each section has its own track order. A net used by several sections keeps its track through all of them, and a track is reused by other nets where their spans do not meet. Each high-impedance node of the discriminator (D1, D2, E1, E2, X, G2, Y, XB) has a free track on either side, and the diode-connected loads tie gate to drain on Metal1.

The capacitor array sits over the switch sections. Its lower row is a dummy, C1a, C1b and a dummy, and its upper row is four dummies, on a 10.4 um pitch. The top plate of each active capacitor leaves downwards on TopMetal1 to a Metal5 pad 1.6 um below the bottom plate, and the bottom plate leaves on Metal5. Both drop to their tracks on Metal4. The top plate drops between its own precharge and swap switches, where no other gate rises beside it. The dummies' plates are tied to each other and to VSS, so LVS drops them.

The GDS is written flat. Magic's hierarchical output of the thick-oxide layer disagreed between the device cells and the top cell.

Matching
--------

C1b's switches mirror C1a's about the gap between the two capacitors, terminal by terminal (their drains are drawn on the right), so each capacitor sees the same devices, tracks and dummies. The shared S node sits at the mirror axis between the two S-side swap switches. The input pair M1 and M2 is split into two 2 um fingers each and placed as M1, M2, M2, M1, and the 10 um tail of the third stage (MT3) into two fingers.

S, the plate nets a1a and a1b and the precharge gates P1A and P1B take the lowest tracks, next to the NMOS row, which keeps their risers short. The swap gates S1A and S1B run on the tenth track, so each top plate couples about equally to its swap gate (0.19 fF) and its precharge gate (0.17 fF), and 0.02 fF to the complement of its swap gate. Gate charge left on a plate while it floats changes the charge of every range-1 event (see the note Range-1 charge with the extracted core). S couples 0.04 fF to S1A and to S1B.

Extraction
----------

The configurations simulate signoff's own capacitance-only extraction of the GDS (Magic, flat), with ``pre_layout=0`` on every MOS. Between the plates of each active C1 it reports 1.02 fF, of which 0.775 fF is what Magic reports for a lone cap_cmim of the same size, the fringe from the cell's TopMetal1 to the ring of its Metal5 plate. The kit's model holds a perimeter term of its own (40 aF/um), so that part is probably counted twice and C1 may read up to 0.8% high in the whole-converter benches. The extraction is simulated as it is, which errs toward a larger range-1 event.

Results
-------

From ``signoff run signoff/core1.toml`` (corners tt, ss_hot and ff_hot, verdict SIGNOFF PASS):

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC (kit's KLayout deck)
     - no violation
   * - LVS (Magic and netgen)
     - 63 devices and 17 ports match
   * - Extraction (capacitance only)
     - 221.0 fF of wiring capacitance
   * - Area
     - 7522 um2
   * - core1_disc_delay at ss_hot (extracted core)
     - 9.83 ns, limit 10 ns (6.10 ns on the schematic)
   * - Layout fault (gates of sa1 and pa1 exchanged)
     - caught by LVS

The delay row uses ``bench/core1.sp``: 1 V/us ramps on OUT through 5 kOhm in both ranges, C1a on OUT and integrating, C1b precharging, with the switch enables held and the bias cell, drv and the EV level shifter as the real loads.

Extracted wiring capacitance on the main nets (Magic, sum of ground and coupling capacitance):

.. list-table::
   :header-rows: 1

   * - Net
     - fF
   * - S
     - 1.9
   * - a1a, a1b
     - 4.8, 4.8
   * - b1a, b1b
     - 12.8, 15.2
   * - OUT
     - 28.7
   * - D1, D2
     - 7.9, 6.2
   * - X, G2
     - 2.7, 3.9

Whole converter
---------------

With the layout key in the converter's configuration, every transistor bench simulates this extraction and the wire-load estimates of core1 are gone from ``spice/core1.spice``. Without a tighter charge tolerance the conv bench stopped with "Timestep too small" at 30.33 us at tt (note Time step stop with the extracted core); with the 1 fC tolerance that the converter decks now carry, every bench ends at every corner. The conv bench at tt gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted core, clean-clone CI
     - Trial netlist without the cell fringe, ``chgtol=1e-16``
     - Schematic, ``signoff sim --schematic``
   * - q1_err_pct
     - +0.81
     - -0.29
     - -0.18
   * - q2_err_pct
     - -0.44
     - -0.28
     - -0.40
   * - CPU seconds
     - 135
     - 210
     - 101

The CI column includes the range-2 threshold network (note Range-2 top point after a reset); the other two were run before it. The difference between the first two columns in range 1 is mostly the 0.775 fF of each C1's own cell fringe, which the extraction counts on top of the kit's perimeter term. The note Range-1 charge with the extracted core explains how the figure came down from +3.22%.
