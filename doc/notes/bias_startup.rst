Bias start-up by capacitor
==========================

Failure
-------

The first bias cell kicked the constant-gm loop with a capacitor from VDDA, so it drew no static current once running. The zero-current state stayed a valid DC solution, and the operating point of the loop bench would not converge at some corners.

Fix
---

An always-on PMOS pulls a start-up node high (first cut: a stack of four 0.3 um / 150 um devices, now a single one, see the note Bias start-up pull-up in the supply ramp). While it is high, a small NMOS kicker (1 um / 1 um) joins the core's PMOS and NMOS gate nodes and starts current in the loop. Once the core runs, an NMOS driven from the core's NMOS gate pulls the start-up node low and the kicker turns off. The stack draws 30 to 52 nA over the corners. The startup bench settles within 6.8 us at tt and within 7 us at every corner, against the specification's 50 us.
