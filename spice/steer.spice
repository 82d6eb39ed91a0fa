* input steering: T1 to S, T2 to the common gate, T3 from the mirror, park
.subckt steer IIN S CGIN MOUT VREFL T1 T1B T2 T2B T3 T3B PK PKB VDDA VSS

* T1, middle node held at VREFL while open, NMOS only
* 0.3u each (14 kOhm in all at tt, 24 kOhm at ss_hot): more resistance keeps the sensor
* out of the dip of S at a range-1 swap, but above about 20 kOhm at tt the range-1 loop
* crosses over with the sensor cut off and loses its phase margin
xt1a IIN m1 T1 VSS sw w=0.3u
xt1b S m1 T1 VSS sw w=0.3u
* 0.3u: holds m1 against leakage only
xt1h m1 VREFL T1B VSS sw w=0.3u

* T2, middle node held at VREFL while open; the cg loop holds CGIN in both ranges.
* 20 um halves keep the drop under 3.5 mV at 10 uA on every corner. The dummies give back
* the channel charge that T2 takes from the sensor when it closes; the half-size one on IIN
* also takes back what T2 leaves on the sensor when it opens.
xt2a IIN m2 T2 VSS sw w=20u
xt2b m2 CGIN T2 VSS sw w=20u
xt2h m2 VREFL T2B VSS sw
xt2d IIN IIN T2B VSS sw w=10u
xt2e CGIN CGIN T2B VSS sw w=20u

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
cw3 m2 VSS 2f
.ends steer
