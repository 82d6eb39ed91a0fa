model block runs: mirror ratio over current, OTA gain and transconductance, OTA noise, capacitor units

* mirror: input from VDDA, output held at VREFL as T3 and S hold it, compensation unit on VREFH
vdda vdda 0 {vdd}
imir vdda min dc 64n
vmout mout 0 1.0
vmtap mtap 0 1.0
vmcmp mcmp 0 2.0
xmirror min mout 0 mtap mcmp mirror

* OTA on its own bias, the output held at mid swing through 1 MOhm; the other bias outputs
* sit at their loads' levels
xbias vdda 0 iota idisc icg icas bias
vidisc idisc 0 {vdd - 1}
vicg icg 0 {vdd - 1}
vicas icas 0 1.0
vrefl vrefl 0 1.0
vin inn vrefl dc 0 ac 1
xota vdda 0 vrefl inn out iota ota
rhold out hold 1meg
vhold hold 0 dc 1.5 ac 0
cout out 0 20f

* one C1 unit and ten of them, as C2 is made
vc1 c1top 0 dc 0 ac 1
xc1 c1top 0 cap_cmim w=8.11u l=8.11u
vc2 c2top 0 dc 0 ac 1
xc20 c2top 0 cap_cmim w=8.11u l=8.11u
xc21 c2top 0 cap_cmim w=8.11u l=8.11u
xc22 c2top 0 cap_cmim w=8.11u l=8.11u
xc23 c2top 0 cap_cmim w=8.11u l=8.11u
xc24 c2top 0 cap_cmim w=8.11u l=8.11u
xc25 c2top 0 cap_cmim w=8.11u l=8.11u
xc26 c2top 0 cap_cmim w=8.11u l=8.11u
xc27 c2top 0 cap_cmim w=8.11u l=8.11u
xc28 c2top 0 cap_cmim w=8.11u l=8.11u
xc29 c2top 0 cap_cmim w=8.11u l=8.11u

* KLU is left out, since it breaks .noise
.option method=gear itl2=1000
.control
set num_threads=1

* mirror output current at each input current
set currents = ( @MIRROR_CURRENTS@ )
let n = 0
foreach current $currents
  alter imir dc = $current
  op
  let mirror_out = abs(i(vmout))
  echo "mirror_in_$&n = $current"
  echo "mirror_out_$&n = $&mirror_out"
  let n = n + 1
end

* the bias must have started in the operating point
let bias_idisc = abs(i(vidisc))
print bias_idisc

* OTA: output with the input driven and the held output still, then the reverse
ac lin 1 1 1
let ota_from_input = abs(v(out))
print ota_from_input
alter @vin[acmag] = 0
alter @vhold[acmag] = 1
ac lin 1 1 1
let ota_from_output = abs(v(out))
print ota_from_output

* capacitor units at 1 MHz
ac lin 1 1meg 1meg
let cap_c1 = abs(imag(i(vc1))) / (2 * pi * 1e6)
let cap_c2 = abs(imag(i(vc2))) / (2 * pi * 1e6)
print cap_c1 cap_c2

* input-referred noise from 100 Hz to 1 MHz
alter @vin[acmag] = 1
alter @vhold[acmag] = 0
noise v(out) vin dec 20 100 1meg
print inoise_total
shell sh $ROOT/bench/cpu.sh
.endc
