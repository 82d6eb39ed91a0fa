* input steering: T1 to S, T2 to the common gate, T3 from the mirror, park
.subckt steer IIN S CGIN MOUT VREFL T1 T1B T2 T2B T3 T3B PK PKB VDDA VSS

* T1, middle node held at VREFL while open, NMOS only
* 1u: TODO
xt1a IIN m1 T1 VSS sw w=1u
xt1b S m1 T1 VSS sw w=1u
* 0.3u: only holds m1 against leakage
xt1h m1 VREFL T1B VSS sw w=0.3u

* T2; holding CGIN at VREFL in range 1 lets the common gate draw its replica current
* through the mirror, which keeps the mirror awake for an up-switch
xt2 CGIN IIN T2 T2B VDDA VSS tg
xt2h CGIN VREFL T2B T2 VDDA VSS tg

* T3, mirror output held at VREFL while open, NMOS only
* 1u: TODO
xt3 S MOUT T3 VSS sw w=1u
* 0.3u: holds MOUT against the mirror's range-1 current
xt3h MOUT VREFL T3B VSS sw w=0.3u

* park, during reset only
* 1u: TODO
xpk IIN VREFL PK VSS sw w=1u

* wire load estimates
cw1 m1 VSS 2f
cw2 CGIN VSS 5f
.ends steer
