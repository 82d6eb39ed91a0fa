* input steering: T1 to S, T2 to the common gate, T3 from the mirror, park
.subckt steer IIN S CGIN MOUT VREFL T1 T1B T2 T2B T3 T3B PK PKB VDDA VSS

* T1, middle node held at VREFL while open, NMOS only
* Six 0.3u devices in series (41 kOhm at tt, 71 kOhm at ss_hot) keep the sensor out of
* the few-nanosecond dip of S at a range-1 swap, because charge the sensor gives to the
* dip comes back only over hundreds of nanoseconds. IIN sits up to 6 mV above S at 80 nA.
xt1a1 IIN iin1 T1 VSS sw w=0.3u
xt1a2 iin1 iin2 T1 VSS sw w=0.3u
xt1a3 iin2 iin3 T1 VSS sw w=0.3u
xt1a4 iin3 iin4 T1 VSS sw w=0.3u
xt1a5 iin4 m1 T1 VSS sw w=0.3u
xt1b S m1 T1 VSS sw w=0.3u
* 0.3u: holds m1 against leakage only
xt1h m1 VREFL T1B VSS sw w=0.3u

* T2; holding CGIN at VREFL in range 1 lets the common gate draw its replica current
* through the mirror, which keeps the mirror awake for an up-switch
xt2 CGIN IIN T2 T2B VDDA VSS tg
xt2h CGIN VREFL T2B T2 VDDA VSS tg

* T3, mirror output held at VREFL while open, NMOS only
* 0.3u: MOUT is a current-source output, so 12 mV of drop at 1 uA costs nothing
xt3 S MOUT T3 VSS sw w=0.3u
* 0.3u: the mirror's range-1 current is a few nanoamperes
xt3h MOUT VREFL T3B VSS sw w=0.3u

* park, during reset only
* 0.3u: 7 to 12 kOhm clears the 10 pF sensor well inside the reset pulse
xpk IIN VREFL PK VSS sw w=0.3u

* wire load estimates
cw1 m1 VSS 2f
cw2 CGIN VSS 5f
cw3 iin1 VSS 1f
cw4 iin2 VSS 1f
cw5 iin3 VSS 1f
cw6 iin4 VSS 1f
.ends steer
