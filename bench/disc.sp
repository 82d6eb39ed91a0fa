disc alone: 1 V/us ramps through each range's threshold
.include $ROOT/spice/drv.spice

* supplies and references
vdda vdda 0 {vdd}
vrl vrl_src 0 1.0
rrl vrl_src vrefl 1k
vrh vrh_src 0 2.0
rrh vrh_src vrefh 1k

* IN reaches the disc through 5 kOhm, the order of the OTA output impedance near
* 100 MHz where the integrator loop has no gain left
vin in_src 0 dc 1.3 pwl(0 1.3 450n 1.3 480n 1.1 500n 1.1 650n 0.95 700n 0.95 900n 1.2
+ 1000n 1.2 1100n 1.7 1370n 1.7 1400n 1.9 1550n 2.05 1600n 2.05 1800n 1.8 2000n 1.8
+ 2100n 1.9970 2140n 1.9970 2141n 1.9975 2180n 1.9975 2181n 1.9980 2220n 1.9980 2221n 1.9985
+ 2260n 1.9985 2261n 1.9990 2300n 1.9990 2301n 1.9995 2340n 1.9995 2341n 2.0000 2380n 2.0000
+ 2381n 2.0005 2420n 2.0005 2421n 2.0010 2460n 2.0010 2461n 2.0015 2500n 2.0015 2501n 2.0020
+ 2540n 2.0020 2541n 2.0025 2580n 2.0025 2581n 2.0030 2620n 2.0030 2670n 1.7000 2770n 1.3000
+ 2820n 1.0030 2860n 1.0030 2861n 1.0025 2900n 1.0025 2901n 1.0020 2940n 1.0020 2941n 1.0015
+ 2980n 1.0015 2981n 1.0010 3020n 1.0010 3021n 1.0005 3060n 1.0005 3061n 1.0000 3100n 1.0000
+ 3101n 0.9995 3140n 0.9995 3141n 0.9990 3180n 0.9990 3181n 0.9985 3220n 0.9985 3221n 0.9980
+ 3260n 0.9980 3261n 0.9975 3300n 0.9975 3301n 0.9970 3340n 0.9970)
rin in_src in 5k
vr r 0 dc 0 pwl(0 0 1000n 0 1001n {vdd} 2670n {vdd} 2671n 0)

* bias cell, its other outputs loaded by stand-ins of their receiving diodes
xbias vdda 0 iota idisc icg icas bias
vbias_meter ibias idisc 0
xota_diode iota iota vdda vdda sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcg_diode icg icg vrefl vdda sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcas_upper icas icas cas_mid 0 sg13_hv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcas_lower cas_mid cas_mid 0 0 sg13_hv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u

vdisc_meter vdda vdda_disc 0
xdut vdda_disc 0 in vrefl vrefh r ev ibias disc

* next stages: the switch driver, held in range 1 and phase a, and the EV level shifter
vddd vddd 0 {vddd}
xdrv vdda 0 ev 0 0 0 0 s1a s1ab s1b s1bb s2a s2ab s2b s2bb p1a p1ab p1b p1bb p2a p2ab p2b p2bb
+ t1 t1b t23 t23b pk pkb drv
xshift vdda vddd 0 ev evd lsdn
cctrl evd 0 5f

.option method=gear reltol=1e-4
.save v(in) v(in_src) v(ev) v(vrefl) v(vrefh) v(vrl_src) v(vrh_src) v(vdda) i(vdisc_meter) i(vbias_meter)
.control
set num_threads=1
tran 0.2n 3340n

let vsup = v(vdda)[0]
let vmid = vsup/2
set vmidval = "$&vmid"
let dlow = v(in) - v(vrefl)
let dhigh = v(in) - v(vrefh)
let slow = v(in_src) - v(vrl_src)
let shigh = v(in_src) - v(vrh_src)
let idd = i(vdisc_meter)
let ibs = i(vbias_meter)

meas tran tx1 when dlow=0 fall=1 from=500n to=1000n
meas tran te1 when v(ev)=vmid rise=1 from=500n to=1000n
meas tran tc1 when v(ev)=vmid fall=1 from=700n to=1000n
meas tran vc1 find slow at=tc1

meas tran tx2 when dhigh=0 rise=1 from=1400n to=2000n
meas tran te2 when v(ev)=vmid rise=1 from=1400n to=2000n
meas tran tc2 when v(ev)=vmid fall=1 from=1600n to=2000n
meas tran vc2 find shigh at=tc2

meas tran iq1 avg idd from=300n to=450n
meas tran iq2 avg idd from=1250n to=1370n
meas tran ib avg ibs from=300n to=450n
meas tran evmax1 max v(ev) from=300n to=595n
meas tran evmax2 max v(ev) from=1200n to=1495n

let d1 = (te1 - tx1) * 1e9
let d2 = (te2 - tx2) * 1e9
let dw = d1
if d2 > d1
  let dw = d2
end
let h1 = vc1 * 1000
let h2 = -vc2 * 1000
let hw = h1
if h2 < h1
  let hw = h2
end
let iw = iq1
if iq2 > iq1
  let iw = iq2
end
if evmax1 > vmid
  echo "error: EV high before the range 1 crossing"
  quit 1
end
if evmax2 > vmid
  echo "error: EV high before the range 2 crossing"
  quit 1
end
echo "delay_r1_ns = $&d1"
echo "delay_r2_ns = $&d2"
echo "delay_ns = $&dw"
echo "hyst_r1_mv = $&h1"
echo "hyst_r2_mv = $&h2"
echo "hyst_mv = $&hw"
let iwu = iw * 1e6
echo "idd_ua = $&iwu"
let ibu = ib * 1e6
echo "ibias_ua = $&ibu"

* static trip points from 0.5 mV steps held 40 ns, read at the sources because the
* latch kicks back through the 5 kOhm. The offset is IN minus the threshold there,
* so a positive range 1 value and a negative range 2 value both mean an early event.
meas tran ts2 when v(ev)=vmid rise=1 from=2100n to=2620n
meas tran vs2 find shigh at=ts2
meas tran ts1 when v(ev)=vmid rise=1 from=2820n to=3340n
meas tran vs1 find slow at=ts1
let off1 = vs1 * 1000
let off2 = vs2 * 1000
echo "offset_r1_mv = $&off1"
echo "offset_r2_mv = $&off2"
shell sh $ROOT/bench/cpu.sh
.endc
.end
