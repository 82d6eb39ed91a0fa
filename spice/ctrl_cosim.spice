.subckt ctrl_cosim VDDD VSS CLK RST_N FORCE FRANGE EV PH RSEL HOLD RESTORE EVT RANGE OVR XFLAG

* estimated pin and wire load on each input
cclk CLK VSS 5f
crst RST_N VSS 5f
cforce FORCE VSS 5f
cfrange FRANGE VSS 5f
cev EV VSS 5f

* inputs at half VDDD
ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(FORCE VSS) %vd(FRANGE VSS) %vd(EV VSS)]
+ [dclk drst_n dforce dfrange dev] ctrl_in
.model ctrl_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p

* the output delay is the slowest output path of the routed controller at the slow corner, 1.361 ns from
* CLK to RSEL (out_delay_ns of the flow bench, signoff sim signoff/orcif.toml flow, commit d2f3223, 2026-12-23)
* it sits here and not in the input bridges because d_cosim warns of an impossible delay when its own is shorter
* d_cosim pairs these lists with the wrapper's inputs and outputs in declaration order
acore [dclk drst_n dforce dfrange dev] [dph drsel dhold drestore devt drange dovr dxflag] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl.vvp"] delay=1.36n

* outputs at VDDD level
aout [dph drsel dhold drestore devt drange dovr dxflag]
+ [%vd(PH VSS) %vd(RSEL VSS) %vd(HOLD VSS) %vd(RESTORE VSS) %vd(EVT VSS) %vd(RANGE VSS) %vd(OVR VSS) %vd(XFLAG VSS)]
+ ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n

.ends
