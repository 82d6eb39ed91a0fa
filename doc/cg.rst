Regulated common gate
=====================

In range 2 the sensor current passes through T2 into the regulated common gate (cg) and from there into the 10:1 mirror. The cg holds its source node CGIN at VREFL from 64 nA to 10 uA. A range change moves CGIN, and with it IIN, and the loop returns CGIN to VREFL; the size of that excursion is the project's row range_change_iin (Limitations below). In range 1 a switched replica source feeds CGIN in place of the sensor, so the same loop keeps running and the mirror stays at its operating point near the up-switch current.

The common-gate device MCG is a PMOS in its own n-well tied to CGIN. Its gate is driven by an auxiliary amplifier that compares CGIN with VREFL, and a cap_cmim capacitor on the gate sets the loop crossover. The drain of MCG is the mirror input.

Pins
----

====== ===== ===================================================================
Pin    Dir   Function
====== ===== ===================================================================
CGIN   inout source of MCG, n-well of MCG, replica output; T2 joins it to IIN
SENSE  in    amplifier input, tied to CGIN at the top level (Kelvin tap, also the loop probe point)
OUT    inout drain of MCG, to the mirror input
VREFL  in    reference for the amplifier
ICG    inout bias current from the bias cell (sink, about 70 nA at tt)
TAP    inout copy of the mirror input current (IN/40) from the mirror's tap unit
RANGE1 in    high in range 1 and in reset (T23B of drv), enables the replica and the wake-up helper
RANGE2 in    high in range 2 (T23 of drv), removes the range-1 tail
VDDA   inout supply
VSS    inout ground
====== ===== ===================================================================

Design
------

The amplifier is a PMOS pair (MIN1 on SENSE, MIN2 on VREFL) with an NMOS mirror load. Its output is the gate of MCG, which must reach down to 0.18 V (10 uA at ss_cold) and up to 0.77 V (64 nA at ff_hot). MCG is 80 um / 1 um, so its gate stays high enough for the load device to keep its gain at 10 uA and ss_cold. With the well at the source, MCG has no back bias.

The loop has two poles: the amplifier output with the gate capacitor, and CGIN, where the 10 pF sensor meets the transconductance of MCG. The second pole moves with the input current, from about 18 kHz at 64 nA and 105 C to several megahertz at 10 uA. The amplifier tail therefore follows the input. A fixed tail of ICG/16 keeps the loop alive with no input, and an adaptive tail of IN/4, taken from a tap unit on the mirror gate, raises the crossover and the slew rate with the current. A series device MLIM limits the adaptive tail to about 560 nA, so the amplifier stays under 1 uA at 10 uA. The gate capacitor of 5.5 pF (four 30 um x 30 um cap_cmim) sets the crossover near 7 kHz at 64 nA, where the margin is smallest. The crossover therefore exceeds 10 kHz above about 100 nA, where the CGIN pole has moved up in proportion.

In range 1 CGIN carries no sensor, so its pole lies far above any crossover. A range-1 tail of 8 ICG is added there, so the gate slews 0.5 V in about 5 us after power-up. RANGE2 removes it before the sensor is connected, and the fixed tail then clears its remainder from the load mirror within a few microseconds.

The mirror input carries about 7 pF of gate. After power-up the replica alone would need about 50 us to charge it, so a helper of about 7 ICG is added into the mirror input while the mirror carries clearly less than the replica current. The comparison is made at WAKE between IN/8 (from TAP) and ICG/16, and in range 2 MWK holds WAKE high, so the helper never adds to the sensor current. The helper's drain on the mirror input is a PMOS drain, whose junction and off-state leakage at ff_hot (about 10 to 20 pA by the figures of the kit notes, not simulated) is under 0.05% of the smallest range-2 current of 64 nA.

The replica source is a PMOS copy of the ICG diode, about 75 nA at tt, switched onto CGIN by an NMOS (0.5 um / 1 um) with its gate on RANGE1. No PMOS drain sits on CGIN: in range 2 the switch is off with its gate at VSS and its channel at 1.0 V, the case that leaks about 0.02 pA at ff_hot in the kit notes, against 64 nA. The replica follows the bias cell, so it moves with temperature like ICG (roughly 55 to 95 nA over the corners).

T2 in the steering block is an NMOS T-switch of the sw leaf. Its two series halves are 20 um wide, so the drop at 10 uA stays near 2 mV (the difference between IIN and CGIN in the iin runs below). A half-size dummy on IIN, driven by T2B, takes back part of the channel charge that T2 leaves on the sensor when it opens.

Sizes
-----

====== ================== ==================================================================
Device Size (W / L)       Reason
====== ================== ==================================================================
MCG    80 um / 1 um, ng 8 gate above 0.17 V at 10 uA and ss_cold; own n-well on CGIN
CC1-4  30 um x 30 um each 5.5 pF on the gate, crossover near 7 kHz at 64 nA
MIN1-2 40 um / 2 um, ng 4 weak inversion up to the largest adaptive tail
MLD1-2 8 um / 10 um       low saturation voltage, gain kept at 0.18 V on the gate
MBI    4 um / 8 um        ICG diode, reference of the tails, the replica and the helper
MTF    0.5 um / 16 um     fixed tail, ICG/16
MTD    0.5 um / 2 um      TAP diode; small gates so the tail follows the mirror quickly
MTA    5 um / 2 um        adaptive tail, IN/4
MLIM   32 um / 8 um, ng 4 limit of the adaptive tail, about 8 ICG
MBO    32 um / 8 um, ng 4 range-1 tail, 8 ICG
MBS    1 um / 1 um        opens the range-1 tail in range 2
MRP    3.8 um / 8 um      replica, about 75 nA at tt
MRS    0.5 um / 1 um      replica switch, NMOS so that CGIN carries no PMOS drain
MWT    2.5 um / 2 um      IN/8 into WAKE
MWF    1 um / 8 um        ICG/4 into the wake reference diode MWD (4 um / 4 um)
MWR    1 um / 4 um        ICG/16 out of WAKE
MHB    28 um / 8 um, ng 4 helper current, about 7 ICG
MWK    1 um / 1 um        holds WAKE high in range 2
MHP    2 um / 2 um        helper switch, on while WAKE is low
====== ================== ==================================================================

The mirror keeps its 40 input and 4 output units of 100 um2, each its own instance, its self-biased cascodes and its dummies. The plain common gate and its bias diode are gone, and one extra unit (MTAP) on the mirror gate supplies TAP. It lies outside the ratio and needs no cascode.

Results
-------

All figures come from the schematic, in dev runs of ``signoff sim`` (one bench at one corner).

Loop bench, cg loop with the 10 pF sensor through T2 (every figure from one dev run per corner):

=========== ============= ============== ============= ==============
Corner      64 nA: fc kHz 64 nA: PM deg  10 uA: fc kHz 10 uA: PM deg
=========== ============= ============== ============= ==============
tt          6.90          72.5           218           80.5
ss_hot      5.34          72.3           164           81.7
ss_cold     6.78          76.5           183           82.5
ff_hot      7.12          67.1           251           77.8
=========== ============= ============== ============= ==============

iin bench, mean IIN - VREFL in each read window, in mV:

=========== ============ ============ =========== ============ ==========
Corner      10 nA, r. 1  64 nA, r. 2  1 uA, r. 2  10 uA, r. 2  offset_mv
=========== ============ ============ =========== ============ ==========
tt          0.17         -0.04        0.34        2.45         2.45
ss_hot      0.18         -0.19        0.50        3.93         3.93
ff_hot      0.25         -0.38        0.01        2.21         2.21
ss_cold     stopped with "timestep too small" at 225.2 us, no value
=========== ============ ============ =========== ============ ==========

The ss_hot row comes from an earlier version of the cg (fixed tail ICG/27, adaptive tail IN/8, no helper) and was not run again on the final one. At 10 uA most of the offset is the drop across T2 (about 2 mV at tt).

startup bench, settling after VDDA reaches 90%, fast ramp (the slow ramp settles within its ramp at every corner):

=========== ============ ============== ============== ===========
Corner      bias us      cg loop us     mirror awake us replica nA
=========== ============ ============== ============== ===========
tt          1.06         14.8           28.6           78
ss_hot      1.05         16.6           30.7           81
ss_cold     1.10         22.2           41.9           55
ff_hot      1.01         9.8            20.6           109
=========== ============ ============== ============== ===========

The replica is read through the mirror (ten times its output). settle_us takes the worst of the bias and cg loop figures, and the mirror wake-up is printed on its own (mirror_wake_us).

frange bench (up-switch 17 us after the supply ramp, 72 nA):

=========== ========== ============ ================
Corner      iin_up_mv  iin_down_mv  first_err_pct
=========== ========== ============ ================
tt          9.32       8.15         4.59
ss_hot      28.2       6.10         1.28
ff_hot      23.6       10.4         2.24
ss_cold     stopped with "timestep too small" at 534.8 us, no value
=========== ========== ============ ================

conv bench at tt: range-1 events 3.46% short of 100 fC and range-2 events 0.40% long (function_tt 3.46%, the first cut had 3.44%).

Limitations
-----------

At a range change the replica and the sensor exchange places at CGIN. CGIN moves by about nUT ln of the ratio of the two currents, and the loop removes it within a few tens of microseconds at 64 nA. The replica follows the bias cell, 55 nA at ss_cold and 109 nA at ff_hot against the 72 nA of the frange bench, so at the hot corners IIN moves by 24 to 28 mV at the up-switch and misses the 10 mV of range_change_iin. A replica that tracks the up-switch current over temperature, rather than ICG, is the open fix.

The up-switch of the frange bench comes before the mirror is fully awake at tt (28.6 us after the ramp in the startup bench), so first_err_pct at tt (4.59%) depends on the helper and sits close to its 5%. A later up-switch (dev run with the reset held to 80 us, tt, before the last helper changes) gave 0.20%.
