integrator loop gain in both ranges

* supplies and references
vdda vdda 0 {vdd}
vrl vrl_src 0 1.0
rrl vrl_src vrefl 1k
vrh vrh_src 0 2.0
rrh vrh_src vrefh 1k

* range selection: switch gates and the disc range input
ven1 en1 0 {vdd*(1-range2)}
ven1b en1b 0 {vdd*range2}
ven2 en2 0 {vdd*range2}
ven2b en2b 0 {vdd*(1-range2)}
voff off 0 0
von on 0 {vdd}

* bias and its other consumers
xbias vdda 0 iota idisc icg icas bias
vib iota ib 0
xcg icg icg vrefl vdda sg13_hv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcasa icas icas cas 0 sg13_hv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcasb cas cas 0 0 sg13_hv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* amplifier and its load
xota vdda 0 vrefl inn out ib ota
xdisc vdda 0 out vrefl vrefh en2 ev idisc disc
cev ev 0 15f

* C1a active in range 1 and precharged in range 2, its twin parked
xs1a s c1s en1 en1b vdda 0 tg
xc1 c1o c1s cap_cmim w=8.12u l=8.12u
xo1a c1o out en1 en1b vdda 0 tg
xp1s c1s vrefl en1b en1 vdda 0 tg
xp1o vrefh c1o en1b en1 vdda 0 tg
xs1b s vrefl off on vdda 0 tg
xo1b vrefh out off on vdda 0 tg

* C2a, ten C1 units, active in range 2 and precharged in range 1, its twin parked
xs2a s c2s en2 en2b vdda 0 tg
xc2u0 c2o c2s cap_cmim w=8.12u l=8.12u
xc2u1 c2o c2s cap_cmim w=8.12u l=8.12u
xc2u2 c2o c2s cap_cmim w=8.12u l=8.12u
xc2u3 c2o c2s cap_cmim w=8.12u l=8.12u
xc2u4 c2o c2s cap_cmim w=8.12u l=8.12u
xc2u5 c2o c2s cap_cmim w=8.12u l=8.12u
xc2u6 c2o c2s cap_cmim w=8.12u l=8.12u
xc2u7 c2o c2s cap_cmim w=8.12u l=8.12u
xc2u8 c2o c2s cap_cmim w=8.12u l=8.12u
xc2u9 c2o c2s cap_cmim w=8.12u l=8.12u
xo2a c2o out en2 en2b vdda 0 tgw
xp2s c2s vrefl en2b en2 vdda 0 tg
xp2o vrefl c2o en2b en2 vdda 0 tgw
xs2b s vrefl off on vdda 0 tg
xo2b vrefl out off on vdda 0 tgw

* sensor on S through T1 in range 1
xt1 iin s en1 en1b vdda 0 tg
csen iin vrefl 10p
rsen iin vrefl 100G

* mirror output on S through T3 in range 2, held at VREFL otherwise
xt3 mo s en2 en2b vdda 0 tg
xt3h mo vrefl en1 en1b vdda 0 tg
* mirror output estimate
cmo mo 0 2p

* loop probe: tian's voltage and current injection at the OTA input
vp s inn dc 0 ac {vinj}
ip 0 s dc 0 ac {iinj}

* S has no dc path of its own, so a 1e12 H choke from OUT closes the loop for the
* operating point only; its source places OUT at VREFL + lev
lop out lev 1e12
vlev lev s dc {lev}

.param range2=0 vinj=1 iinj=0 lev=0.3
.option method=gear reltol=1e-4 rshunt=1e12
.save v(s) i(vp) i(vib)

.control
set num_threads=1

* each range with OUT 0.3 V inside either end of its swing, clear of the disc thresholds
op
let bias1 = -i(vib)
set bias1 = "$&bias1"
ac dec 20 1 1g
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 1 1g
alterparam lev=0.7
reset
ac dec 20 1 1g
alterparam vinj=1
alterparam iinj=0
reset
ac dec 20 1 1g
alterparam range2=1
reset
op
let bias2 = -i(vib)
set bias2 = "$&bias2"
ac dec 20 1 1g
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 1 1g
alterparam lev=0.3
reset
ac dec 20 1 1g
alterparam vinj=1
alterparam iinj=0
reset
ac dec 20 1 1g

* loop gain from the two injections (tian)
let d1l = 2*(ac1.i(vp)*ac2.v(s) - ac1.v(s)*ac2.i(vp)) + ac1.v(s) + ac2.i(vp)
let d1h = 2*(ac4.i(vp)*ac3.v(s) - ac4.v(s)*ac3.i(vp)) + ac4.v(s) + ac3.i(vp)
let d2h = 2*(ac5.i(vp)*ac6.v(s) - ac5.v(s)*ac6.i(vp)) + ac5.v(s) + ac6.i(vp)
let d2l = 2*(ac8.i(vp)*ac7.v(s) - ac8.v(s)*ac7.i(vp)) + ac8.v(s) + ac7.i(vp)
let t1l = -1/(1 - 1/d1l)
let t1h = -1/(1 - 1/d1h)
let t2l = -1/(1 - 1/d2l)
let t2h = -1/(1 - 1/d2h)
let g1l = mag(t1l)
let g1h = mag(t1h)
let g2l = mag(t2l)
let g2h = mag(t2h)
let p1l = 180 + 180/pi*cph(t1l)
let p1h = 180 + 180/pi*cph(t1h)
let p2l = 180 + 180/pi*cph(t2l)
let p2h = 180 + 180/pi*cph(t2h)
let n = length(g1l) - 1
let lowest = min(min(g1l[0], g2l[0]), min(g1h[0], g2h[0]))
let highest = max(max(g1l[n], g2l[n]), max(g1h[n], g2h[n]))
let bias = min($bias1, $bias2)

meas ac f1l when g1l=1 fall=1
meas ac f1h when g1h=1 fall=1
meas ac f2l when g2l=1 fall=1
meas ac f2h when g2h=1 fall=1
meas ac m1l find p1l at=f1l
meas ac m1h find p1h at=f1h
meas ac m2l find p2l at=f2l
meas ac m2h find p2h at=f2h

* every crossing must lie inside the sweep and the bias cell must be running
if lowest > 1 & highest < 1 & bias > 0.3e-6
  let pm1 = min(m1l, m1h)
  let pm2 = min(m2l, m2h)
  let pm = min(pm1, pm2)
  let ugf1 = max(f1l, f1h)/1e6
  let ugf2 = max(f2l, f2h)/1e6
  echo "pm1_deg = $&pm1"
  echo "ugf1_mhz = $&ugf1"
  echo "pm2_deg = $&pm2"
  echo "ugf2_mhz = $&ugf2"
  echo "pm_deg = $&pm"
else
  echo "no unity crossing inside 1 Hz to 1 GHz, or the bias cell is off"
end
.endc
.end
