Range-2 top point after a reset
===============================

Failure
-------

The lin bench reads the range-2 rate at 10 uA above the slope fitted at 1 uA, by 3.8% at tt and 6.9% at ff_hot (runs below). Before the regulated common gate (cg) went in, the same point read about 2% low at tt.

The figures below come from plain ngspice runs of a short deck built from a ``signoff sim`` run folder of the iin bench (schematic leaves, core1 from its extraction). The deck repeats the range-2 segments of the lin bench: range 2 forced, each segment opened by a 1 us reset pulse inside which the current changes, 1 uA, then 3 uA, then 10 uA, with the 10 uA segment run for 15 events. Zero-volt sources in series with T2, the mirror input and T3 give the charge that each path carries in every period. lin_post reads a point from the first two periods after the first event of its segment.

Cause
-----

The input path itself is exact. In every settled period the charge into CGIN equals the charge into the mirror input, and the charge through T3 is 0.1001 of it at 1, 3 and 10 uA, at tt and at ff_hot. The wake-up helper, the replica and the junctions of MCG add no current that grows with the input, and the mirror ratio holds at 10 uA.

The extra rate comes from the reset that opens every segment. T2 opens, the replica alone feeds CGIN, and CGIN falls by 110 to 130 mV. The amplifier, with the range-1 tail switched on by the reset, raises the cg gate toward the replica's operating point (by 0.13 V at tt and 0.17 V at ff_hot in the 1 us pulse). The park switch (0.3 um, about 7 kOhm) lets IIN rise by 71 mV while 10 uA flows. When the reset releases, 10 uA meets a gate set for 75 nA. CGIN and the sensor rise to +197 mV at tt and about +245 mV at ff_hot, about 2 pC on the 10 pF sensor. The gate slews back at the adaptive tail limit (8 ICG over 5.5 pF, about 0.1 V/us) and needs about 3 us. The mirror input meanwhile peaks at 11.1 uA (tt) and 11.6 uA (ff_hot) as the sensor gives its charge back, and the first event comes only 1.3 to 1.5 us after the release. Both measured periods are therefore short.

Periods at 10 uA after the reset, in ns:

=========== ======= ======= ======= ============ ======================== ===================
Corner      first   second  settled 1 uA / 10    err_10u_pct as lin reads settled err_10u_pct
=========== ======= ======= ======= ============ ======================== ===================
tt          938.2   988.8   1024.0  999.75       +3.76                    -2.37
ff_hot      808.3   873.1   920.1   898.7        +6.91                    -2.32
ss_hot      1031.2  1075.3  1128.4  1100.7       +4.50                    -2.46
=========== ======= ======= ======= ============ ======================== ===================

At ss_hot the 10 uA segment followed the 1 uA segment directly, where the lin bench has a 3 uA segment in between. At ss_cold the 1 uA segment of the same deck had not settled, so only the charge per event is compared there: 1.1274 pC through T3 at 10 uA against 1.1015 pC at 1 uA, 2.35% more.

Settled shortfall
-----------------

Once the reset transient has gone, every 10 uA event still carries 2.3 to 2.5% more charge than a 1 uA event at each corner (1.0245 pC against 1.0010 pC through T3 at tt, 0.9207 pC against 0.9000 pC at ff_hot, 1.1290 pC against 1.1019 pC at ss_hot), so the settled 10 uA point is 2.3 to 2.5% low. This is the shortfall that the lin bench read before the cg. The voltage across C2 at the break, 10 uA less 1 uA, splits as follows (mV):

=========== ============== ================== ================ =====
Corner      VREFL lower    S below VREFL      OUT past VREFH   sum
=========== ============== ================== ================ =====
tt          9.0            7.0                7.7              23.7
ff_hot      9.0            6.4                8.6              24.0
=========== ============== ================== ================ =====

VREFL sits lower because the sensor current returns through the 1 kOhm source of the reference, while the threshold VREFH carries no current. S lies further below VREFL because of the OTA lag (Iout/Gm1). OUT overshoots VREFH by the slope (1 V/us) times the 8.7 ns from the crossing to the break. None of the three terms is in the cg, the mirror or T3.

Attempts
--------

=== ================================================================ ===============================================================================================
No. Change                                                           Result
=== ================================================================ ===============================================================================================
1   MLIM 32 um to 160 um (ng 20), adaptive tail limit 8 to 40 ICG    lin (``signoff sim`` dev runs): tt err_10u_pct +0.31, err_3u_pct -0.46, nonlin_pct 1.12, shortfall_10u_pct +0.05; ff_hot err_10u_pct +3.63, err_3u_pct -0.01, nonlin_pct 3.63, shortfall_10u_pct -3.22. Periods at 10 uA: tt 968.5 and 1024.6 ns, ff_hot 812.8 and 922.1 ns. The tt reading is inside 2% only because the transient left in the first period offsets the settled shortfall. loop at ff_hot: cg at 10 uA 469 kHz with 69.8 degrees, pm_deg 66.9
2   attempt 1 with the park switch 0.3 um to 3 um                    short deck at tt: first period 972.4 ns against 972.9 ns without it; IIN at the release matters little next to the excursion of CGIN
3   attempt 1 with MBO 32 um to 8 um (range-1 tail 8 to 2 ICG)       short deck at ff_hot: first period 862.2 ns against 811.2 ns, second 921.8 ns; the gate still moves 0.095 V in the reset. The slower gate slew after power-up was not checked
=== ================================================================ ===============================================================================================

None of the three was kept. None makes the first measured period clean, because the gate has to travel 0.2 to 0.26 V and the adaptive tail starts from the replica's current. A partial recovery also makes the lin reading depend on how much transient is left, which can pass a row for the wrong reason.

Fix
---

The bench and the circuit were changed separately.

The reset transient belongs to the bench's way of starting every point and is not part of the steady transfer that nonlinearity and top_rate judge. lin_post now counts range-2 periods from the first event at least 5 us after the release, when the cg gate has settled, and the 3 uA and 10 uA segments of the lin deck are longer by the same amount. Range-1 points are read as before.

The settled shortfall was first tried with a series resistor of 23.4 kOhm (rppd) between OUT and the OUT-side switches of C2, which makes OUT lead the plate by the C2 current times the resistor. lin (``signoff sim`` dev runs, extracted core1) then read err_10u_pct +0.58, +0.60, +0.65 and +0.41 at tt, ss_hot, ss_cold and ff_hot, but the resistor sits inside the range-2 loop and the loop bench fell to 58.9 degrees at ff_hot and about 61 degrees at tt, so it was not kept.

The compensation kept is outside the loop. A mirror unit on the mirror gate (MCMP, IN/40, 250 nA at 10 uA) draws its current from VREFH through 63.0 kOhm (rppd 1 um x 245 um), and the node between them (vth, held by 1 pF) is the VREFH input of core1, which is the discriminator's range-2 threshold. The threshold therefore falls by about 16 mV at 10 uA, two thirds of the 24 mV that the three terms above add, so the 10 uA point stays a little below the range-2 slope at every corner and the shortfall keeps its sign. In range 1 the replica's IN/40 moves vth by about 0.1 mV. The same vth is the precharge level of the C1 plates, which the 1 pF holds during each precharge.

lin on the extracted core1 with both changes (``signoff sim`` dev runs):

=========== ============ ============ ================== ============
Corner      err_3u_pct   err_10u_pct  shortfall_10u_pct  nonlin_pct
=========== ============ ============ ================== ============
tt          -0.35        -1.12        1.25               1.12
ss_hot      -0.40        -1.14        1.14               2.70 (1 nA)
ss_cold     -0.31        -1.00        1.14               1.42
ff_hot      -0.41        -1.25        1.37               1.25
=========== ============ ============ ================== ============

top_rate (shortfall at ss_hot, 2%) is met. nonlinearity is met at tt, ss_cold and ff_hot. At ss_hot its worst point is the range-1 ramp reading at 1 nA (2.70%, 2.68% at 3 nA), which these changes do not touch and which stays open.

Open
----

Two changes remain open:

- a range-2 path that keeps its state through a reset with range 2 selected (T2 closed and the park open while T3 holds MOUT, or the cg amplifier output held during the reset). Both change drv and the reset sequence, so they need a design review before they are made;
- the settled terms themselves: more Gm1 or a shorter crossing-to-break time would make the compensation smaller, and a reference input for the discriminator that carries no sensor current would remove the VREFL term.
