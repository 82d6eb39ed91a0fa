bias and cg loop start-up from a supply ramp
.include $ROOT/spice/steer.spice

* supply ramp; the bench references ramp with it so no junction to VDDA is forward biased
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vrl vrl_src 0 pwl(0 0 {tramp} 1.0)
rrl vrl_src vrefl 1k
vrh vrh_src 0 pwl(0 0 {tramp} 2.0)
rrh vrh_src vrefh 1k

* bias cell on its own supply branch
vbias vdda vddb 0
xbias vddb 0 iota idisc icg icas bias

* consumers: OTA as a follower, disc in range 2 so its input stays clear of the threshold,
* and diode stand-ins for ICAS
vmota iota ib 0
xota vdda 0 vrefl out out ib ota
cout out 0 1p
xdisc vdda 0 out vrefl vth vdda ev idisc disc
cev ev 0 15f
xcasa icas icas cas 0 sg13_hv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcasb cas cas 0 0 sg13_hv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* cg loop as in reset: T1, T2 and T3 open, replica on; IIN is parked, so the sensor is left out
xsteer iin vrefl cgin mout vrefl 0 vdda 0 vdda 0 vdda vdda 0 vdda 0 steer
xcgdut cgin cgin vrefl vdda 0 vdda 0 cgout icg tap cg
xmirror cgout mirror_out 0 tap vth mirror
xrth vrefh vth 0 rppd w=1u l=245u
xcth vth 0 cap_cmim w=25.8u l=25.8u
vmirror mirror_out mout 0

.param tramp=10u
* a charge tolerance of 1 fC: with the default the slow ramp at ss, -40 C and the fast passives
* stopped with "timestep too small" at 396 us (crossing runs)
.option method=gear reltol=1e-4 chgtol=1e-15
.save v(vdda) i(vmota) i(vbias) v(cgin) v(vrefl) i(vmirror)

.control
set num_threads=1

* fast ramp
alterparam tramp=10u
reset
tran 20n 110u
let iota = -i(vmota)
meas tran ifast avg iota from=105u to=110u
meas tran bfast avg i(vbias) from=105u to=110u
let err = abs(iota/ifast - 1)
let v90 = 0.9*v(vdda)[length(v(vdda)) - 1]
meas tran t90fast when v(vdda)=$&v90 rise=1
meas tran tinfast when err=0.05 cross=last
let imirror = -i(vmirror)
meas tran rfast avg imirror from=105u to=110u
let rerr = abs(imirror/rfast - 1)
let cgerr = abs(v(cgin) - v(vrefl))
meas tran trfast when rerr=0.05 cross=last
meas tran tcfast when cgerr=5m cross=last
let sfast = max(tinfast - t90fast, 0)/1u
let cgfast = max(tcfast - t90fast, 0)/1u
let wakefast = max(trfast - t90fast, 0)/1u
set wakefast = "$&wakefast"
set cgfast = "$&cgfast"
set rfast = "$&rfast"
set sfast = "$&sfast"
set ifast = "$&ifast"
set bfast = "$&bfast"

* slow ramp
alterparam tramp=1m
reset
tran 200n 1.1m
let iota = -i(vmota)
meas tran islow avg iota from=1.095m to=1.1m
meas tran bslow avg i(vbias) from=1.095m to=1.1m
let err = abs(iota/islow - 1)
let v90 = 0.9*v(vdda)[length(v(vdda)) - 1]
meas tran t90slow when v(vdda)=$&v90 rise=1
meas tran tinslow when err=0.05 cross=last
let imirror = -i(vmirror)
meas tran rslow avg imirror from=1.095m to=1.1m
let rerr = abs(imirror/rslow - 1)
let cgerr = abs(v(cgin) - v(vrefl))
meas tran trslow when rerr=0.05 cross=last
meas tran tcslow when cgerr=5m cross=last
let sslow = max(tinslow - t90slow, 0)/1u
let cgslow = max(tcslow - t90slow, 0)/1u
let wakeslow = max(trslow - t90slow, 0)/1u

* settling counts from VDDA at 90%; a current already inside the band counts as zero
* the replica must run the mirror output at 3 nA or more after both ramps
if $ifast > 0.3e-6 & islow > 0.3e-6 & $rfast > 3e-9 & rslow > 3e-9
  let settle = max(max($sfast, sslow), max($cgfast, cgslow))
  let replica_na = 10*$rfast/1e-9
  let wake = max($wakefast, wakeslow)
  let iota_ua = $ifast/1e-6
  let idd_ua = $bfast/1e-6
  echo "settle_fast_us = $sfast"
  echo "settle_slow_us = $&sslow"
  echo "cg_settle_fast_us = $cgfast"
  echo "cg_settle_slow_us = $&cgslow"
  echo "mirror_wake_us = $&wake"
  echo "replica_na = $&replica_na"
  echo "settle_us = $&settle"
  echo "iota_ua = $&iota_ua"
  echo "bias_idd_ua = $&idd_ua"
else
  echo "bias current below 0.3 uA or mirror output below 3 nA at the end of a ramp"
end
shell sh $ROOT/bench/cpu.sh
.endc
.end
