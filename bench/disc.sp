disc alone: 1 V/us ramps through each range's threshold

* supplies and references
vdda vdda 0 {vdd}
vrl vrl_src 0 1.0
rrl vrl_src vrefl 1k
vrh vrh_src 0 2.0
rrh vrh_src vrefh 1k

* IN reaches the disc through 5 kOhm, the order of the OTA output impedance near
* 100 MHz where the integrator loop has no gain left
vin in_src 0 dc 1.3 pwl(0 1.3 450n 1.3 480n 1.1 500n 1.1 650n 0.95 700n 0.95 900n 1.2
+ 1000n 1.2 1100n 1.7 1370n 1.7 1400n 1.9 1550n 2.05 1600n 2.05 1800n 1.8 2000n 1.8)
rin in_src in 5k
vr r 0 dc 0 pwl(0 0 1000n 0 1001n {vdd})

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
+ t1 t1b t2 t2b t3 t3b pk pkb drv
xshift vdda vddd 0 ev evd lsdn
cctrl evd 0 5f

.option method=gear reltol=1e-4
.save v(in) v(ev) v(vrefl) v(vrefh) v(vdda) i(vdisc_meter) i(vbias_meter)
.control
set num_threads=1
tran 0.05n 2000n

let vsup = v(vdda)[0]
let vmid = vsup/2
set vmidval = "$&vmid"
let dlow = v(in) - v(vrefl)
let dhigh = v(in) - v(vrefh)
let idd = i(vdisc_meter)
let ibs = i(vbias_meter)

meas tran tx1 when dlow=0 fall=1 from=500n to=1000n
meas tran te1 when v(ev)=vmid rise=1 from=500n to=1000n
meas tran tc1 when v(ev)=vmid fall=1 from=700n to=1000n
meas tran vc1 find dlow at=tc1

meas tran tx2 when dhigh=0 rise=1 from=1400n to=2000n
meas tran te2 when v(ev)=vmid rise=1 from=1400n to=2000n
meas tran tc2 when v(ev)=vmid fall=1 from=1600n to=2000n
meas tran vc2 find dhigh at=tc2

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
* static trip points for the offset: rising sweeps that start outside the
* hysteresis band, so the set edge is seen. The source resistor is shorted
* here because the operating point of range 2 does not converge through it.
set vsupval = "$&vsup"
alter rin = 1
alter vr dc=$vsupval
dc vin 1.85 2.03 0.0002
let vev = v(ev)
meas dc trip2 when vev=$vmidval rise=1
let off2 = (trip2 - 2.0) * 1000
echo "offset_r2_mv = $&off2"
alter vin dc=1.0
alter vr dc=0
dc vrl 0.85 1.03 0.0002
let vev = v(ev)
meas dc trip1 when vev=$vmidval rise=1
let off1 = (1.0 - trip1) * 1000
echo "offset_r1_mv = $&off1"
.endc
.end
