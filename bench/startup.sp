bias start-up from a supply ramp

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
* and diode stand-ins for the mirror's pins
vmota iota ib 0
xota vdda 0 vrefl out out ib ota
cout out 0 1p
xdisc vdda 0 out vrefl vrefh vdda ev idisc disc
cev ev 0 15f
xcg icg icg vrefl vdda sg13_hv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcasa icas icas cas 0 sg13_hv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcasb cas cas 0 0 sg13_hv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.param tramp=10u
.option method=gear reltol=1e-4
.save v(vdda) i(vmota) i(vbias)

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
let sfast = max(tinfast - t90fast, 0)/1u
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
let sslow = max(tinslow - t90slow, 0)/1u

* settling counts from VDDA at 90%; a current already inside the band counts as zero
if $ifast > 0.3e-6 & islow > 0.3e-6
  let settle = max($sfast, sslow)
  let iota_ua = $ifast/1e-6
  let idd_ua = $bfast/1e-6
  echo "settle_fast_us = $sfast"
  echo "settle_slow_us = $&sslow"
  echo "settle_us = $&settle"
  echo "iota_ua = $&iota_ua"
  echo "bias_idd_ua = $&idd_ua"
else
  echo "bias current below 0.3 uA at the end of a ramp"
end
shell sh $ROOT/bench/cpu.sh
.endc
.end
