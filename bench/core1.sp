core1 as drawn: discriminator delay through the extracted core, 1 V/us ramps on OUT
.include $ROOT/spice/core1.spice
.include $ROOT/spice/drv.spice

* bench parts from the schematic leaves, not judged here: the bias that feeds IDISC and the EV loads
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/lsdn.spice
.include $ROOT/build/xschem/inv.spice
.include $ROOT/build/xschem/nand2.spice
.include $ROOT/build/xschem/nand3.spice
.include $ROOT/build/xschem/nor2.spice
.include $ROOT/build/xschem/nor3.spice

* supplies and references
vdda vdda 0 {vdd}
vrl vrl_src 0 1.0
rrl vrl_src vrefl 1k
vrh vrh_src 0 2.0
rrh vrh_src vrefh 1k

* S stands where the OTA holds it, at VREFL
rs vrl_src s 1k

* OUT reaches the core through 5 kOhm, the order of the OTA output impedance near 100 MHz
vout out_src 0 dc 1.3 pwl(0 1.3 450n 1.3 480n 1.1 500n 1.1 650n 0.95 700n 0.95 900n 1.2
+ 1000n 1.2 1100n 1.7 1370n 1.7 1400n 1.9 1550n 2.05 1600n 2.05 1800n 1.8 2000n 1.8)
rout out_src out 5k
vr r 0 dc 0 pwl(0 0 1000n 0 1001n {vdd})

* bias cell, its other outputs loaded by stand-ins of their receiving diodes
xbias vdda 0 iota idisc icg icas bias
xota_diode iota iota vdda vdda sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcg_diode icg icg vrefl vdda sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcas_upper icas icas cas_mid 0 sg13_hv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcas_lower cas_mid cas_mid 0 0 sg13_hv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* C1a integrating and C1b precharging, the enables held at the rails
xdut s out vrefl vrefh r ev vdda 0 0 vdda 0 vdda vdda 0 idisc vdda 0 core1

* next stages: the switch driver, held in range 1 and phase a, and the EV level shifter
vddd vddd 0 {vddd}
xdrv vdda 0 ev 0 0 0 0 s1a s1ab s1b s1bb s2a s2ab s2b s2bb p1a p1ab p1b p1bb p2a p2ab p2b p2bb
+ t1 t1b t23 t23b pk pkb drv
xshift vdda vddd 0 ev evd lsdn
cctrl evd 0 5f

.option method=gear reltol=1e-4
.save v(out) v(ev) v(vrefl) v(vrefh) v(vdda)
.control
set num_threads=1
tran 0.2n 2000n

let vmid = v(vdda)[0]/2
let dlow = v(out) - v(vrefl)
let dhigh = v(out) - v(vrefh)
meas tran tx1 when dlow=0 fall=1 from=500n to=1000n
meas tran te1 when v(ev)=vmid rise=1 from=500n to=1000n
meas tran tx2 when dhigh=0 rise=1 from=1400n to=2000n
meas tran te2 when v(ev)=vmid rise=1 from=1400n to=2000n
meas tran evmax1 max v(ev) from=300n to=595n
meas tran evmax2 max v(ev) from=1200n to=1495n
if evmax1 > vmid
  echo "error: EV high before the range 1 crossing"
  quit 1
end
if evmax2 > vmid
  echo "error: EV high before the range 2 crossing"
  quit 1
end

let d1 = (te1 - tx1) * 1e9
let d2 = (te2 - tx2) * 1e9
let dw = d1
if d2 > d1
  let dw = d2
end
echo "delay_r1_ns = $&d1"
echo "delay_r2_ns = $&d2"
echo "delay_ns = $&dw"
shell sh $ROOT/bench/cpu.sh
.endc
.end
