Range-1 charge with the extracted core
======================================

Failure
-------

With core1 simulated from its first extraction, a range-1 event at tt carried 3.2% more than 100 fC (q1_err_pct 3.22, plain ngspice on a copy of the conv run deck of a ``signoff sim`` dev run with ``chgtol=1e-16``), against -0.20% on the schematic. The range1_charge row allows 1%.

Cause
-----

Two parasitics of the drawn core add to the charge of each event.

The larger is coupling from the switch gates onto the S plates a1a and a1b. A gate that moves while its plate floats leaves its charge on the plate, and whatever a plate holds when it leaves S is lost at its precharge. The complement of a swap gate is the worst case: S1AB rises after the swap of C1a has opened, so its whole 3.3 V swing lands on the outgoing plate, while S1BB falls as the swap of C1b closes, so the incoming plate takes its charge from S. Each femtofarad between a plate and a complement gate therefore costs about 3.3 fC per event. The true gates cancel in part, as the channel charges of the two switches do (note Range-1 charge per event), because the precharge gate leaves the part of its swing below the switch threshold on the incoming plate and the swap gate takes the part above it from S. They cancel only when the two couplings are equal.

In the first layout the top plate of each C1 dropped on Metal4 0.9 um beside the Metal4 gate riser of the swap's dummy NMOS (S1AB, S1BB) for 6.5 um, and the precharge gate track ran beside the plate track. Magic gave each plate 0.52 fF to its complement swap gate, 0.40 fF to its precharge gate and 0.27 to 0.30 fF to its swap gate.

The second is the capacitance between the plates of each C1, 1.13 fF in the first extraction. Of that, 0.78 fF is what Magic reports for a lone cap_cmim of the same size: the fringe from the cell's own TopMetal1 to the ring of its Metal5 plate beyond the MIM, inside the outline of the kit's cell. The kit's model already holds this. Its perimeter term (40 aF/um, the process specification's measured MIM perimeter capacitance) is the capacitance between the terminals of the drawn structure per unit perimeter, so Magic counts the fringe a second time. The process specification does not show its test structures, so this rests on their top plates being connected as in the kit's cell. The remaining 0.35 fF came from the routing outside the cell.

The charge was broken down by removing groups of extracted capacitors from the core and rerunning (plain ngspice, a copy of the conv run deck cut after the range-1 segment, ``chgtol=1e-16``, tt, mean of the two measured range-1 periods, first layout):

.. list-table::
   :header-rows: 1

   * - Capacitance removed
     - Range-1 charge error
   * - none
     - +3.17%
   * - plates to S1AB, S1BB, P1AB, P1BB (1.04 fF)
     - +1.42%
   * - plates and S to S1A, S1B, P1A, P1B (1.43 fF)
     - +2.82%
   * - both groups (2.46 fF)
     - +1.08%
   * - b1a and b1b to all eight gate nets (2.40 fF)
     - +3.19%
   * - between the plates of each C1 (1.13 fF each)
     - +2.04%

The gate couplings of the S plates account for 2.1 points, 1.75 of them from the complements, and the plate-to-plate capacitance for 1.1 points. The OUT-side plates' couplings do not matter, because a1a and a1b alone set the charge that a capacitor brings to S.

Fix
---

In the layout:

- The top plate of each C1 drops between its own precharge and swap switches, where no other gate rises beside it.
- C1b's switches mirror C1a's terminal by terminal (drains on the right), so both plates see the same wiring.
- The swap gate tracks S1A and S1B moved from the fifth to the tenth track, seven tracks above the plate track, so the swap and precharge gates couple about equally to the plates.
- The top plate's landing pad on Metal5 sits 1.6 um from the bottom plate's edge instead of 0.6 um.

The extraction is not changed. Of the plate-to-plate capacitance of each C1, 0.775 fF is the fringe inside the kit's own cell, which the model's perimeter term probably holds already, so the figures below err toward a larger range-1 event by up to 0.8%.

Extracted couplings of a1a (a1b is the same within 0.01 fF), in fF:

.. list-table::
   :header-rows: 1

   * - To
     - First layout
     - Now
   * - S1AB
     - 0.52
     - 0.02
   * - P1A
     - 0.40
     - 0.17
   * - S1A
     - 0.30
     - 0.19
   * - b1a, as Magic reports it
     - 1.13
     - 1.03
   * - OUT
     - 0.11
     - 0.11

Results
-------

Range-1 charge error on the same cut deck as the breakdown: +3.17% in the first layout, +0.81% with the plates dropped between their own switches and C1b mirrored, +0.53% with the swap gate tracks moved and the pads lowered (Magic's plate-to-plate capacitance in full). A trial netlist without the 0.775 fF of each cell's own fringe read -0.24%; it is not used.

The whole conv bench at tt on the extracted core with the fringe removed (trial netlist) and ``chgtol=1e-16``, plain ngspice, ran to its end (110 us) and gave q1_err_pct -0.29, q2_err_pct -0.28 and q1_worst_pct 0.29 in 210 CPU seconds. The same bench on the schematic under ``signoff sim --schematic`` gave -0.18, -0.40 and 0.18 in 101 CPU seconds. The signoff figures of the extraction as it is come from the whole-converter runs with ``chgtol=1e-15`` and are kept in the README.
