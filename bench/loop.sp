loop gain of the integrator in both ranges and of the cg loop, on the converter's own blocks
.include $ROOT/spice/core1.spice
.include $ROOT/spice/pair2.spice
.include $ROOT/spice/steer.spice

* supplies and references
vdda vdda 0 {vdd}
vrl vrl_src 0 1.0
rrl vrl_src vrefl 1k
vrh vrh_src 0 2.0
rrh vrh_src vrefh 1k

* enables as drv holds them inside a period: range 1 integrates on C1a with C1b and both
* C2 precharged, range 2 integrates on C2a with C2b and both C1 precharged
ven1 en1 0 {vdd*(1-range2)}
ven1b en1b 0 {vdd*range2}
ven2 en2 0 {vdd*range2}
ven2b en2b 0 {vdd*(1-range2)}
voff off 0 0
von on 0 {vdd}

* the converter's analog blocks, wired as in orcif
xbias vdda 0 iota idisc icg icas bias
vib iota ib 0
xota vdda 0 vrefl inn out ib ota
xcore1 s out vrefl vrefh en2 ev en1 en1b off on en2 en2b on off idisc vdda 0 core1
xpair2 s out vrefl en2 en2b off on en1 en1b on off vdda 0 pair2
xsteer iin s cgin mout vrefl en1 en1b en2 en2b en2 en2b off on vdda 0 steer
xcg cgin cgsense vrefl en1 en2 vdda 0 cgout icg tap cg
* the range-2 threshold network loads the mirror's compensation unit as in orcif; core1 takes
* VREFH itself, since the threshold is in no loop measured here and a threshold that moves with
* the mirror current during the search made the operating point fail at tt and ss_cold
xmirror cgout mout 0 tap vth mirror
xrth vrefh vth 0 rppd w=1u l=245u
xcth vth 0 cap_cmim w=25.8u l=25.8u
* drv's EV input gates
cev ev 0 15f
* orcif's wire loads
cws s 0 20f
cwo out 0 20f

* sensor
isen vrefl iin dc {iin}
csen iin vrefl 10p
rsen iin vrefl 100G

* without these the operating point fails at ss_cold
.nodeset v(s)=1.0 v(inn)=1.0 v(out)=1.3 v(mout)=1.0 v(xsteer.m1)=1.0
+ v(cgin)=1.0 v(cgsense)=1.0 v(iin)=1.0 v(xcg.gate)=0.4 v(xcg.wake)=3.0

* integrator probe at the OTA input and cg probe at the amplifier's sense input (tian)
vp s inn dc 0 ac {vinj}
ip 0 s dc 0 ac {iinj}
vpc cgin cgsense dc 0 ac {vinjc}
ipc 0 cgin dc 0 ac {iinjc}

* S has no dc path of its own, so a 1e12 H choke from OUT closes the loop for the
* operating point only; its source places OUT at S + lev
lop out lev 1e12
vlev lev s dc {lev}

.param range2=0 iin=10n lev=0.3 vinj=0 iinj=0 vinjc=0 iinjc=0
* gmin stepping allows each step itl2 newton iterations, 50 by default. In range 1 the step
* in which the discriminator leaves its hysteresis needs more, and the operating point failed
* with the extracted core1 at tt and ss_cold; 200 was enough until the threshold network was
* added to the mirror, after which ss_cold and the cold crossings needed more than 200
.option method=gear reltol=1e-4 itl2=1000
.save v(s) v(out) v(cgin) v(vrefl) i(vp) i(vpc) i(vib)

.control
set num_threads=1

* cases: range, input current, OUT above S, probe (1 integrator, 2 cg); the integrator at
* both ends of its swing, clear of the disc thresholds
set ranges = ( 0 0 1 1 1 1 1 1 )
set currents = ( 10e-9 10e-9 64e-9 64e-9 10e-6 10e-6 64e-9 10e-6 )
set levels = ( 0.3 0.7 0.7 0.3 0.7 0.3 0.5 0.5 )
set probes = ( 1 1 1 1 1 1 2 2 )
set margins = ( )
set crossings = ( )
set good = 1

let k = 1
while k <= 8
  alterparam range2 = $ranges[$&k]
  alterparam iin = $currents[$&k]
  alterparam lev = $levels[$&k]
  let probe = $probes[$&k]

  * the cg amplifier runs on a few nanoamperes at 64 nA, so a shunt of 10 GOhm would move
  * its tail; the integrator's operating point needs that shunt at some corners, so only
  * the cg cases shunt every node with 100 TOhm instead. reset restores the deck's options.
  if probe = 1
    alterparam vinj = 1
    alterparam iinj = 0
    alterparam vinjc = 0
    alterparam iinjc = 0
  else
    alterparam vinj = 0
    alterparam iinj = 0
    alterparam vinjc = 1
    alterparam iinjc = 0
  end
  reset
  if probe = 1
    option rshunt=1e10
  else
    option rshunt=1e14
  end
  op
  let miss = abs(v(out) - v(s) - $levels[$&k])
  let cgmiss = abs(v(cgin) - v(vrefl))
  if miss > 0.05 | -i(vib) < 0.3e-6
    set good = 0
  end
  if $ranges[$&k] = 1 & cgmiss > 5e-3
    set good = 0
  end
  ac dec 20 1 1g
  set first = $curplot

  if probe = 1
    alterparam vinj = 0
    alterparam iinj = 1
  else
    alterparam vinjc = 0
    alterparam iinjc = 1
  end
  reset
  if probe = 1
    option rshunt=1e10
  else
    option rshunt=1e14
  end
  ac dec 20 1 1g

  if probe = 1
    let dd = 2*({$first}.i(vp)*v(s) - {$first}.v(s)*i(vp)) + {$first}.v(s) + i(vp)
  else
    let dd = 2*({$first}.i(vpc)*v(cgin) - {$first}.v(cgin)*i(vpc)) + {$first}.v(cgin) + i(vpc)
  end
  let gain = mag(-1/(1 - 1/dd))
  let phase = 180 + 180/pi*cph(-1/(1 - 1/dd))
  let n = length(gain) - 1
  if gain[0] <= 1 | gain[n] >= 1
    set good = 0
  end
  meas ac case_fc_hz when gain=1 fall=1
  meas ac case_pm_deg find phase at=case_fc_hz
  set margins = ( $margins "$&case_pm_deg" )
  set crossings = ( $crossings "$&case_fc_hz" )
  let k = k + 1
end

* every crossing must lie inside the sweep and every operating point on target
if $good = 1
  let pm1 = min($margins[1], $margins[2])
  let pm2 = min(min($margins[3], $margins[4]), min($margins[5], $margins[6]))
  let pmcg = min($margins[7], $margins[8])
  let pm = min(min(pm1, pm2), pmcg)
  let ugf1 = max($crossings[1], $crossings[2])/1e6
  let ugf2 = max(max($crossings[3], $crossings[4]), max($crossings[5], $crossings[6]))/1e6
  let ugfcgl = $crossings[7]/1e3
  let ugfcgh = $crossings[8]/1e3
  echo "pm1_deg = $&pm1"
  echo "ugf1_mhz = $&ugf1"
  echo "pm2_deg = $&pm2"
  echo "ugf2_mhz = $&ugf2"
  echo "pmcg_64n_deg = $margins[7]"
  echo "ugfcg_64n_khz = $&ugfcgl"
  echo "pmcg_10u_deg = $margins[8]"
  echo "ugfcg_10u_khz = $&ugfcgh"
  echo "pmcg_deg = $&pmcg"
  echo "pm_deg = $&pm"
else
  echo "no unity crossing inside 1 Hz to 1 GHz, or an operating point off its target"
end
shell sh $ROOT/bench/cpu.sh
.endc
.end
