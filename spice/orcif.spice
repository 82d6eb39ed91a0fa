* orcif top level
.subckt orcif IIN VREFH VREFL VDDA VDDD VSS CLK RST_N FORCE FRANGE EVT RANGE OVR

xbias VDDA VSS iota idisc icg icas bias
xota VDDA VSS VREFL s out iota ota

xcore1 s out VREFL vth ra ev s1a s1ab s1b s1bb p1a p1ab p1b p1bb idisc VDDA VSS core1
xpair2 s out VREFL s2a s2ab s2b s2bb p2a p2ab p2b p2bb VDDA VSS pair2
xsteer IIN s cgin mout VREFL t1 t1b t23 t23b t23 t23b pk pkb VDDA VSS steer
xcg cgin cgin VREFL t23b t23 VDDA VSS cgout icg tap cg
xmirror cgout mout VSS tap vth mirror

* range-2 threshold: IN/40 from the mirror lowers the discriminator's VREFH by about 16 mV at
* 10 uA. The OTA lag, the drop of VREFL and the delay from crossing to break add about 24 mV
* to a range-2 event at 10 uA, all in proportion to the current; two thirds of it is taken
* back, so the 10 uA point stays below the range-2 slope at every corner. In range 1 the
* replica moves vth by 0.1 mV.
* rppd 1u x 245u: 63.0 kOhm
xrth VREFH vth VSS rppd w=1u l=245u
* 1 pF: holds vth against the C1 precharge and the discriminator's kick, 63 ns with the resistor
xcth vth VSS cap_cmim w=25.8u l=25.8u

xdrv VDDA VSS ev ph ra rst pre s1a s1ab s1b s1bb s2a s2ab s2b s2bb
+ p1a p1ab p1b p1bb p2a p2ab p2b p2bb t1 t1b t23 t23b pk pkb drv

* crossings between VDDD and VDDA
xlsev VDDA VDDD VSS ev evd lsdn
xlsph VDDA VDDD VSS phd ph lsup
xlsra VDDA VDDD VSS rseld ra lsup
xlsrs VDDA VDDD VSS holdd rstreq lsup
xlspr VDDA VDDD VSS restored pre lsup

* the power-on hold keeps drv in reset while VDDD is absent, whatever the shifters show,
* and the controller's own reset takes over once VDDD is up
xpor VDDA VDDD VSS rstreq rst por
cwrq rstreq VSS 5f

xctrl VDDD VSS CLK RST_N FORCE FRANGE evd phd rseld holdd restored EVT RANGE OVR xflag ctrl_cosim

* wire load estimates
cws s VSS 20f
cwo out VSS 20f
cwth vth VSS 5f
.ends orcif
