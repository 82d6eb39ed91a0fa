* input steering: T1 to S, T2 to the common gate, T3 from the mirror, park
.subckt steer IIN S CGIN MOUT VREFL T1 T1B T2 T2B T3 T3B PK PKB VDDA VSS

* T1, middle node held at VREFL while open
xt1a IIN m1 T1 T1B VDDA VSS tg
xt1b S m1 T1 T1B VDDA VSS tg
xt1h m1 VREFL T1B T1 VDDA VSS tg

* T2, middle node held at VREFL while open; the cg loop holds CGIN in both ranges.
* 20 um halves keep the drop under 3.5 mV at 10 uA on every corner. The dummies give back
* the channel charge that T2 takes from the sensor when it closes; the half-size one on IIN
* also takes back what T2 leaves on the sensor when it opens.
xt2a IIN m2 T2 VSS sw w=20u
xt2b m2 CGIN T2 VSS sw w=20u
xt2h m2 VREFL T2B VSS sw
xt2d IIN IIN T2B VSS sw w=10u
xt2e CGIN CGIN T2B VSS sw w=20u

* T3, mirror output held at VREFL while open
xt3 S MOUT T3 T3B VDDA VSS tg
xt3h MOUT VREFL T3B T3 VDDA VSS tg

* park, during reset only
xpk IIN VREFL PK PKB VDDA VSS tg

* wire load estimates
cw1 m1 VSS 2f
cw2 CGIN VSS 5f
cw3 m2 VSS 2f
.ends steer
