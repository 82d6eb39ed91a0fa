integrator loop gain in both ranges and the cg loop gain at 64 nA and 10 uA
.include $ROOT/spice/steer.spice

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

* the sensor sits on S in range 1 and the mirror output in range 2; the steering
* switches are left out, so their series resistance adds no phase lead
csen s vrefl {10p*(1 - range2) + 1f}
rsen s vrefl 100G
* mirror output estimate
cmo s 0 {2p*range2 + 1f}

* cg loop: sensor through T2 of steer into cg and mirror, range 2; the mirror output runs
* through T3 to the virtual ground, which stands at VREFL here
isen vrefl iin dc {iin}
csen2 iin vrefl 10p
rsen2 iin vrefl 100G
xsteer iin vrefl cgin mout vrefl off on on off on off off on vdda 0 steer
xcgdut cgin cgsense vrefl off on vdda 0 cgout icg tap cg
* without these the operating point of the whole deck fails at ss_cold
.nodeset v(cgin)=1.0 v(cgsense)=1.0 v(iin)=1.0 v(xcgdut.gate)=0.4 v(xcgdut.wake)=3.0
xmirror cgout mout 0 tap mirror
* cg probe between CGIN and the amplifier's sense input
vpc cgin cgsense dc 0 ac {vinjc}
ipc 0 cgin dc 0 ac {iinjc}
.param iin=64n vinjc=0 iinjc=0

* loop probe: tian's voltage and current injection at the OTA input
vp s inn dc 0 ac {vinj}
ip 0 s dc 0 ac {iinj}

* S has no dc path of its own, so a 1e12 H choke from OUT closes the loop for the
* operating point only; its source places OUT at VREFL + lev
lop out lev 1e12
vlev lev s dc {lev}

.param range2=0 vinj=1 iinj=0 lev=0.3

* rshunt gives every node 10 GOhm to ground, without which the operating point does not
* converge at every corner; it changes the loop gain only far below the crossover
.option method=gear reltol=1e-4 rshunt=1e10
.save v(s) v(out) i(vp) i(vib) v(cgin) v(vrefl) i(vpc)

.control
set num_threads=1
set ranges = ( 0 0 1 1 )
set levels = ( 0.3 0.7 0.7 0.3 )
set runs = ( )
set good = 1

* each range with OUT 0.3 V inside either end of its swing, clear of the disc thresholds
let k = 1
while k <= 4
  alterparam range2 = $ranges[$&k]
  alterparam lev = $levels[$&k]
  alterparam vinj = 1
  alterparam iinj = 0
  reset
  op
  let miss = abs(v(out) - 1 - $levels[$&k])
  if miss > 0.05 | -i(vib) < 0.3e-6
    set good = 0
  end
  ac dec 20 1 1g
  set runs = ( $runs $curplot )
  alterparam vinj = 0
  alterparam iinj = 1
  reset
  ac dec 20 1 1g
  set runs = ( $runs $curplot )
  let k = k + 1
end

* cg loop at the two ends of range 2, integrator probes idle. The cg amplifier runs on a
* few nanoamperes at 64 nA, and the 10 GOhm shunt of the integrator runs would raise its
* tail by a third, so these runs shunt every node with 100 TOhm instead.
* reset restores the deck's options, so the shunt is set again after each one.
alterparam vinj = 0
alterparam iinj = 0
alterparam range2 = 1
alterparam lev = 0.3
set currents = ( 64e-9 10e-6 )
let k = 1
while k <= 2
  alterparam iin = $currents[$&k]
  alterparam vinjc = 1
  alterparam iinjc = 0
  reset
  option rshunt=1e14
  op
  let cgmiss = abs(v(cgin) - v(vrefl))
  if cgmiss > 5e-3 | -i(vib) < 0.3e-6
    set good = 0
  end
  ac dec 20 1 1g
  set runs = ( $runs $curplot )
  alterparam vinjc = 0
  alterparam iinjc = 1
  reset
  option rshunt=1e14
  ac dec 20 1 1g
  set runs = ( $runs $curplot )
  let k = k + 1
end

* loop gain from the two injections (tian)
let d1l = 2*({$runs[1]}.i(vp)*{$runs[2]}.v(s) - {$runs[1]}.v(s)*{$runs[2]}.i(vp)) + {$runs[1]}.v(s) + {$runs[2]}.i(vp)
let d1h = 2*({$runs[3]}.i(vp)*{$runs[4]}.v(s) - {$runs[3]}.v(s)*{$runs[4]}.i(vp)) + {$runs[3]}.v(s) + {$runs[4]}.i(vp)
let d2h = 2*({$runs[5]}.i(vp)*{$runs[6]}.v(s) - {$runs[5]}.v(s)*{$runs[6]}.i(vp)) + {$runs[5]}.v(s) + {$runs[6]}.i(vp)
let d2l = 2*({$runs[7]}.i(vp)*{$runs[8]}.v(s) - {$runs[7]}.v(s)*{$runs[8]}.i(vp)) + {$runs[7]}.v(s) + {$runs[8]}.i(vp)
let dcl = 2*({$runs[9]}.i(vpc)*{$runs[10]}.v(cgin) - {$runs[9]}.v(cgin)*{$runs[10]}.i(vpc)) + {$runs[9]}.v(cgin) + {$runs[10]}.i(vpc)
let dch = 2*({$runs[11]}.i(vpc)*{$runs[12]}.v(cgin) - {$runs[11]}.v(cgin)*{$runs[12]}.i(vpc)) + {$runs[11]}.v(cgin) + {$runs[12]}.i(vpc)
let g1l = mag(-1/(1 - 1/d1l))
let g1h = mag(-1/(1 - 1/d1h))
let g2l = mag(-1/(1 - 1/d2l))
let g2h = mag(-1/(1 - 1/d2h))
let gcl = mag(-1/(1 - 1/dcl))
let gch = mag(-1/(1 - 1/dch))
let pcl = 180 + 180/pi*cph(-1/(1 - 1/dcl))
let pch = 180 + 180/pi*cph(-1/(1 - 1/dch))
let p1l = 180 + 180/pi*cph(-1/(1 - 1/d1l))
let p1h = 180 + 180/pi*cph(-1/(1 - 1/d1h))
let p2l = 180 + 180/pi*cph(-1/(1 - 1/d2l))
let p2h = 180 + 180/pi*cph(-1/(1 - 1/d2h))
let n = length(g1l) - 1
let lowest = min(min(min(g1l[0], g2l[0]), min(g1h[0], g2h[0])), min(gcl[0], gch[0]))
let highest = max(max(max(g1l[n], g2l[n]), max(g1h[n], g2h[n])), max(gcl[n], gch[n]))

meas ac f1l when g1l=1 fall=1
meas ac f1h when g1h=1 fall=1
meas ac f2l when g2l=1 fall=1
meas ac f2h when g2h=1 fall=1
meas ac fcl when gcl=1 fall=1
meas ac fch when gch=1 fall=1
meas ac mcl find pcl at=fcl
meas ac mch find pch at=fch
meas ac m1l find p1l at=f1l
meas ac m1h find p1h at=f1h
meas ac m2l find p2l at=f2l
meas ac m2h find p2h at=f2h

* every crossing must lie inside the sweep and every operating point on target
if lowest > 1 & highest < 1 & $good = 1
  let pm1 = min(m1l, m1h)
  let pm2 = min(m2l, m2h)
  let pmcg = min(mcl, mch)
  let pm = min(min(pm1, pm2), pmcg)
  let ugfcgl = fcl/1e3
  let ugfcgh = fch/1e3
  let ugf1 = max(f1l, f1h)/1e6
  let ugf2 = max(f2l, f2h)/1e6
  echo "pm1_deg = $&pm1"
  echo "ugf1_mhz = $&ugf1"
  echo "pm2_deg = $&pm2"
  echo "ugf2_mhz = $&ugf2"
  echo "pmcg_64n_deg = $&mcl"
  echo "ugfcg_64n_khz = $&ugfcgl"
  echo "pmcg_10u_deg = $&mch"
  echo "ugfcg_10u_khz = $&ugfcgh"
  echo "pmcg_deg = $&pmcg"
  echo "pm_deg = $&pm"
else
  echo "no unity crossing inside 1 Hz to 1 GHz, or an operating point off its target"
end
shell sh $ROOT/bench/cpu.sh
.endc
.end
