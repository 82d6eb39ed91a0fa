pwrup: VDDA up 50 us before VDDD with 10 nA flowing, then a reset pulse
.include $ROOT/bench/fixture.spice
.param vddd_delay=50u
isen vrefl iin 10n

* controls at VDDD levels, 1 ns edges, clock stopped, range 1 forced
* RST_N starts high so that the controller sees its falling edge, and its outputs stay
* unknown until then, as they would be with VDDD absent
vclk clk 0 0
vforce force 0 {vddd}
vfrange frange 0 0
vrst rst_n 0 pwl(0 {vddd} 58u {vddd} 58.001u 0 59u 0 59.001u {vddd})

* a charge tolerance of 1 fC makes the step control resolve each trip of the discriminator;
* with the default the time step collapsed at a trip (note Time step collapse at ss_cold).
* KLU gives the figures of the default solver at about 13% less CPU (note CI budget)
.option method=gear reltol=1e-4 chgtol=1e-15 klu
.control
set num_threads=1
save v(xdut.ev) v(rst_n) v(xdut.xflag) v(vdda) v(vddd) v(xdut.rst) v(iin) v(vrefl)
* maximum step 200 ns, chosen against a run of this deck at 20 ns (note CI budget)
tran 10n 143u 0 200n uic
set wr_singlescale
set wr_vecnames
wrdata pwrup.dat v(xdut.ev) v(rst_n) v(xdut.xflag) v(vdda) v(vddd) v(xdut.rst) v(iin) v(vrefl)
shell sh $ROOT/bench/cpu.sh
.endc
.end
